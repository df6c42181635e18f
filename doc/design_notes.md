# kei-split design notes

Each design failure met while the converter was brought up is kept here with its cause and its fix.
A figure names the bench, the corner and whether it came from the schematic. Every run below is on the
schematic with transistors, through `signoff sim`, unless it says otherwise.

## Clock generator

**ARM never rose.** The READY stretch that blocks the next latch clock was first built with an odd number of
inversions, so its output sat in the blocking state after the first decision and the latch clock stayed low.
The stretch is now two stages (RS1, RS2) and ARM is taken from RS2, which has the polarity that releases.

**Latch fired before VREF bits settled (second review, case 3).** A replica of the NMOS ground switch alone
speeds up with supply, while the PMOS switch to VREF keeps a gate drive of VREF whatever the supply. The clock
generator now holds a scaled PMOS VREF switch and MIM replica (RP, three units) beside the NMOS replica (RN,
four units), and the latch clock waits for the later of both replicas and of the RC timer (66 kOhm of
res_high_po against 300 fF, about 15 ns). The crossing of slow process, -40 C, 1.98 V and low passives is
recorded below under Crossings.

## Array and references

**Zero input read 496 (second review, case 1).** With both sampling units grounded at the hold edge, the N side
lost 1.2 V times one unit against the P side. The P-side sampling unit now goes to ground and the N-side unit
to VREF. The transfer bench converts 0 V differential and prints `zero_code` without any fit.

**Zero input on the 511 to 512 threshold.** The half-LSB shift was first placed on the P-side termination,
which moved the threshold the wrong way and gave 511. The N-side termination now goes from ground to VREF at
the hold edge.

**The first conversions after power-up were wrong.** VCM is a divider of 4 uA into a 20 pF decoupling MIM,
and it took about 10 us after the supply ramp to settle. At 2.5 us it was 0.70 V, and the first level of
-1.1 V read 41 against 43.2 ideal (transfer, tt, before the bench change). VCM only sets the top plates while
tracking, so the slow start costs no accuracy once settled. The benches start converting at 12 us, and the
datasheet asks for 10 us from the reference to the first valid code.

**LSB node range read over the whole run.** The first transfer bench took the LSB-node range over the whole
run and printed -0.66 V (transfer, tt). That dip happens while tracking, when the loop's reset returns the LSB
bits to their rest state and the reset switch is already on, so the node is clamped back to its rail and
holds no charge that counts. The bench now reads the range from each hold edge to the next clock rise, where
the reset switches are open. There the lowest is -0.079 V and the highest 1.266 V (transfer, tt), which
forward-biases no junction of the reset switches.

**Top plates kept the last conversion at ss_cold (transfer 6.4 LSB).** The first CI run on a clean clone
missed the transfer row at ss_cold (1.62 V, -40 C, high passives) with 6.4 LSB after the fit and zero input
reading 524, while the four other corners gave 0.6 LSB. A scratch run at ss_cold that converted -1.1 V, then
0 V three times, then +1.1 V and 0 V three times read 500, 511, 512 and 524, 513, 512: each code carried part
of the one before. The bottom plates had settled to within 0.04 mV of the input at the hold edge, but the
top-plate difference was still 23 mV, falling with a time constant of about 230 ns over the 500 ns of
tracking. At 0.9 V from a 1.62 V supply the top-plate switch to VCM was nearly off: the standard PMOS with its
well at VDD gave 1.2 Mohm um and the lvt NMOS with its body at ground was held off by its body effect (DC
operating point at ss, -40 C). The PMOS of the switch is now a pfet_01v8_lvt of 4 um by 0.35 um, 26 kohm um
there, so about 6.5 kohm and 8 ns on the 1.2 pF plate.

**The top plate leaked at ff, 125 C, 1.62 V.** The crossing run reads the dnl row of
the extracted array at 0.78 LSB at fast process, 125 C, 1.62 V and high passives, against 0.19 LSB at ff_hot.
The MSB weight comes out 0.39 LSB short, and the top-plate difference does not return to its start after the
MSB step. A scratch run that printed the nodes showed TOPP, 0.55 V above VCM during the MSB step, falling by
37 uV/ns while VCM rose: about 45 nA through the lvt PMOS switch to VCM, whose gate at VDD is only 0.17 V
above its source at 1.62 V. A switch of 8 um by 0.7 um, the same W/L with less drain-induced barrier lowering,
cut the drift to 1 uV/ns in that scratch run and read the crossing at 0.29 LSB, and a stack of two 8/0.35
devices cut it to a third only. The longer switch was dropped again, because its higher threshold at ss_cold
left the top plates tracking VCM through a time constant that delayed the sample by 19.7 ns, and the sampler
bench then read a held error of 0.30 LSB at ss_cold against its 0.25 LSB goal. A series T-switch was not
tried, because the device next to the plate sees the same voltages as the single switch.

**The top-plate switch now has a bootstrapped NMOS gate.** Any PMOS whose off-gate sits at VDD comes within
a threshold of conducting once the plate nears 1.5 V at 1.62 V, and a PMOS held off above 1.5 V would see
more than 1.98 V from its gate to a plate at 0.3 V. The switch is now a single nfet_01v8 of 1 um by 0.15 um
a side, whose gate TOPG rides on VCM while tracking and is grounded while converting, so its Vgs stays at or
below -0.3 V for any plate voltage. Both sources sit at VCM, so one driver in the sampler, built like the
input sides with VCM as its input and TOPSW as its clock, serves both switches. The LSB reset devices keep
their gates. LN never rises more than about 50 mV above VREF, well below the PMOS's off-gate at VDD. LP dips
to about -0.1 V, where the NMOS's grounded gate is 0.1 V above its source. A gate below that would need a
negative supply, and the `leak` bench reads that device at a hundredth of its budget.

The driver took four tries on the sampler bench (ss_cold and ff_hot, extracted array). The order is read as
the time from TOPG passing VCM to the first of GP and GN falling 0.1 V from its tracking level.

| Driver | Order, ss_cold | Device voltage, ff_hot | VCM error, ss_cold | Result |
|---|---|---|---|---|
| Input-side copy with a 5 kohm, 300 fF hold delay | -0.94 ns | | 18.4 mV | TOPG too late, dropped |
| 1.5 kohm delay, stronger sink, no long tie XMFOT | +0.03 ns | | 7.1 mV | no margin, dropped |
| No delay at the hold edge, TOPSWB driver doubled in the clock generator | +2.08 ns | 2.23 V (XMFST) | 8.5 mV | BASET released too early, dropped |
| Delay on the tracking edge only (30 kohm, 100 fF) | +1.90 ns | 2.10 V (XMLKT) | 31.8 mV | VCM fed XMGST through XMFST, dropped |
| XMFST on TRACKLATET, XMGWT 4 um, sink as on the input sides | +1.79 ns | 2.20 V (XMLKT) | 5.5 mV | XMGWT pulled LINKT down before TOPSW fell, dropped |
| No XMGWT, XMGST alone pulls BASET | +1.75 ns | 2.026 V (XMSNBT) | 4.8 mV | kept |
| The same with XMSPAT 2 um | | 2.036 V (XMSNBT) | | dropped |

The kept driver opens the top plates 0.43 ns ahead of the input gates at ff_hot, reads a held error of 0.055
LSB at ss_cold (0.069 LSB before) and 0.064 LSB at ff_hot, and leaves VCM 7.6 mV below 3/4 VREF at
the hold edges at ff_hot. Its worst device voltage is 1.71 V at ss_cold and 2.026 V at ff_hot, across XMSNBT
of the new sink, 21 mV above the input sides' 2.005 V, so the sampler's device-voltage goal stays unmet at
ff_hot and is no closer.

The `leak` bench holds each main top plate at 0.3 to 1.5 V and each LSB node at -0.1 to 1.27 V for 300 ns
with the switches off after a hold edge, and reads the mean current from each (extracted array, Gear):

| Corner | Top plate, nA | LSB node, nA | Gate above VCM, V | Switch, kohm | Plate, pF | Tracking tau, ns |
|---|---|---|---|---|---|---|
| tt | 0.0042 | 0.0057 | 1.42 | 1.29 | 1.31 | 1.69 |
| ss_cold | 0.0022 | 0.0085 | 1.29 | 1.69 | 1.50 | 2.53 |
| ss_hot | 0.0137 | 0.0593 | 1.29 | 2.44 | 1.50 | 3.65 |
| ff_cold | 0.0044 | 0.0105 | 1.54 | 0.76 | 1.14 | 0.87 |
| ff_hot | 0.0146 | 0.1479 | 1.45 | 1.32 | 1.14 | 1.50 |
| ss_hot_hv | 0.0136 | 0.0679 | 1.61 | 1.58 | 1.50 | 2.37 |
| ff_hot_lv | 0.0146 | 0.1491 | 1.17 | 2.10 | 1.14 | 2.39 |

The crossings ss_cold_hv, ff_cold_lv, ss_cold_hv_rc and ff_hot_lv_rc were not run with the kept driver.
Before the change the lvt PMOS alone drew 165 nA at 1.5 V at ff, 125 C, 1.62 V (operating point).
These figures come from the 1 ns step with Gear. The runs at half the step had not finished when the
figures were written, so none of them is yet shown converged.

The crossing's dnl row now reads 0.192 LSB at ff_hot_lv and 0.256 LSB at ff_hot_lv_rc (weights, extracted
array), and 0.164 to 0.256 LSB over the five corners and six crossings. The plates' tracking time constant at ss_cold is now 2.5 ns
(1.69 kohm on 1.50 pF, `leak`), against 9.4 ns before (6.29 kohm for the lvt pair from an operating point
at 0.9 V at ss, -40 C, 1.62 V, on the same plate).

**VCM disturbance.** The top-plate switches kick VCM by up to 1.6 mV at ff_hot for a few nanoseconds, and
0.034 mV remain at the hold edge.

## Input sampler

The input switches of the MSB array are single nfet_01v8 devices whose gates (GP, GN) come from a bootstrapped
switch a side in `ip/sampler.sp`. The transmission gates of the first converter spread the sampling time
constant with the input (V6 of the review). The failures below were met while the sampler was brought up on
the `sampler` bench (schematic array).

**BASE fell to -0.52 V at the start of tracking.** The gate charges from the boost capacitor through XMLK, and
its current pulled the capacitor's bottom plate below ground while nothing held it. XMGS now holds BASE at
ground until HOLDLATE falls, a few nanoseconds into tracking.

**The gate lagged the hold edge.** At the hold edge the gate must follow BOOST down through XMLK before it is
grounded, or the input switch stays on while the bottom plates move. BASE is now pulled down first by the
weak XMGW, the device from the input to BASE (XMFO) is long so that XMGW wins, and the gate pull-down waits
for HOLDLATE.

**SINKM floated to -0.32 V.** With the INSWB device at the top of the NAND stack, the middle node was kicked
below ground. The INSWB device is now at the bottom of the stack.

**EN rose before the gates were off.** The drivers were enabled while the bootstrapped gates were still
falling. EN now waits on INSD, a 30 kOhm and 300 fF delay from INSWB, twice the sampler's own delay, so both
track over corners.

**Ringing in the bench.** The trapezoidal rule rang on the floating top plates. The sampler bench runs with
Gear integration.

**Bench start-up artifact.** The first clock rise kicked the floating bottom plates, because the operating
point was not that of a finished conversion. The bench now starts with code 512 in the operating point and
the floating top plates at VCM.

**Devices past 1.98 V at ff (unmet).** Each MOS must stay within the 1.8 V devices' rating of 1.98 V
across every pair of terminals in every transient. At ff the supply is itself 1.98 V, so every millivolt
that a node overshoots a rail at a phase edge fails. The first sampler gave 2.033 V at ff_hot (XMGSN, BASEN
34 mV below ground about 1.2 ns into tracking, because the gate's charging current returned through XMGS)
and 2.021 V at ff_cold (XMLNN, BASEN 41 mV below ground when XMGS let go). HOLDEARLY, INSW, INSWB, LINK and
SINK overshot the rails by 5 to 37 mV at the phase edges. Three repairs were run on the sampler bench
(extracted array):

| Attempt | ff_cold | ff_hot | Result |
|---|---|---|---|
| XMGS 8 um, XMLK 0.5 um long, XMCH 2 um, larger delay capacitors, a tie from the input to BASE | 2.037 V | 1.997 V | held error rose to 0.073 LSB, dropped |
| BASE fed from VDD through a PMOS stack | | 2.057 V (XMLK) | BOOST and LINK rose above VDD while the gate was low, dropped |
| Slow HOLDLATE fall (weak XMD3N), or XMGS 12 um | | 2.036 V (XMSPB), 2.006 V | HOLDLATE kicked 22 mV below ground, dropped |
| XMGS 8 um, tie XMFT and XMFS from the input to BASE while INSW is high, stronger XMLF, XMSPA and XMD3P, 32 fF on INSW and INSWB, EN delay 32 kOhm | 2.003 V | 2.005 V | kept |

The kept repair leaves the held error and the spread of tau as they were, and raises gate_to_enable at
ss_hot from 0.99 to 1.25 ns. What still sets the figure is BASEN 14 mV below ground with HOLDLATE at
1.991 V (XMGSN, ff_hot) and INSWB 20 mV above VDD with SINKN 4 mV below ground (XMSPAN, ff_cold). The boost
capacitor is charged to exactly VDD, so while the gate is still low BASE must sit exactly at ground: below
ground fails XMGS and XMLN, above ground fails XMLK, XMLF and XMCH. Charging the capacitor below VDD would
cost the boost at 1.62 V. The goal stays unmet on the pending list with its best figure.

## Tracking of any length

**The bootstrapped gates drooped over a long tracking phase.** With CLK held high, the top-plate gate TOPG
fell from 1.19 V above VCM to 0.65 V within 10 us at ff, 125 C, 1.62 V, and the N input gate over a 1.15 V
input from 1.24 V to 0.46 V. The first conversion of the transfer bench there, after 11 us of tracking, read
125.7 LSB off with VALID high, and at ss_hot a phase longer than about 100 us left the top plates floating.
An operating point of the sampler bench's deck with each boosted node held at its start-of-tracking level
(TOPG 2.13 V, the N gate 2.38 V over a 1.15 V input, BOOST on its gate, LINK on BASE, ramp of the refresh
held empty) gives the currents that leave each boosted node at 125 C:

| Device, path | ff, 125 C, 1.62 V, low passives | ff_hot (1.98 V) |
|---|---|---|
| XMLF, BOOST to LINK and through XMLN to BASE, so across the boost capacitor (Vsg = 0, Vsd = the boost) | 42 nA each side | 66 nA each side |
| XMCH, BOOST to VDD (Vsg = 0) | 14 nA (TOPG), 23 nA (N gate) | 12 nA, 20 nA |
| XMFT, TOPG's tie device, gate to source | 0.6 nA | 1.3 nA |
| XMSH, gate to its sink at VDD, and the drain junctions | 1 to 25 pA | 1 to 26 pA |

About 60 nA on the 400 fF boost capacitor and its 100 fF of gate load droops a boosted gate by about 0.1 V
a microsecond at first. Both channel paths pull the node back toward VDD, which is where the end state sits
(TOPG 0.651 V above VCM at ff, 125 C, 1.62 V, tracking bench's operating point). A longer XMLF would only
slow the same decay, so the boost itself is refreshed.

**Refresh.** The clock generator now holds a ramp (2.3 Mohm of res_high_po into 1 pF) that starts at each
rising CLK and is emptied while CLK is low. When it trips, BUSY holds the internal clock CLKB high and REF, one gate later, holds the
sampler alone for 35 to 61 ns, which recharges each boost capacitor through XMCH to exactly the level that
a hold phase leaves. The sampler then tracks again, and BUSY falls 147 to 279 ns after it rose, so a hold
edge that falls during a refresh waits until the plates have settled. The ramp restarts after each refresh.
The loop, the drivers and EN see CLKB and never see a refresh. The first refresh comes 0.90 us (ss, -40 C,
1.98 V, low passives) to 1.74 us (ff, 125 C, 1.62 V, high passives) into a tracking phase (tracking bench),
so at 1 MS/s the 500 ns phase ends before it.

The first ramp, 1.8 Mohm, tripped 0.69 us into the phase at ss, -40 C, 1.98 V with low passives, too close
to the 500 ns phase of a 1 MS/s clock, because the passives move the ramp by a factor of 1.7 between their
corners. The resistor was lengthened to 2.3 Mohm.

**One long resistor stopped the operating point.** The ramp resistor was first one res_high_po instance
2400 um long. With it, the operating point of every bench that starts with CLK low failed gmin and source
stepping at ff, -40 C, 1.98 V under the project's ngspice settings and fell back to a transient operating
point: the leak bench there ran for more than 30 minutes in CI and the sampler bench's operating point was
flagged as the fallback's. The same deck with the old clock generator, or with the resistor in eight series
segments of 300 um, converges at once. The resistor is now written as the eight segments of its serpentine.

**A refresh started after the hold edge.** In CI's timing bench at ss_cold the ramp was a few millivolts
below its trip point when CLK fell after the 11.3 us phase. The ramp takes a few nanoseconds to empty at
ss, -40 C, the trip came 12 ns after the hold edge, BUSY rose, CLKB rose again, and the conversion lost two
decisions. A PMOS gated by CKN now sits in series with the BUSY pull-up, so BUSY can only rise while CLK is
high, and the same deck reads all ten decisions in 261.47 ns there. The race left is the delay of CKN
behind CLK, a fraction of a nanosecond. The tracking figures above were taken before this device and before
the ramp resistor was split; both change nothing unless CLK falls within a few nanoseconds of a trip
(tracking bench at tt, ss_cold and ff_hot after both changes: errors 0.0038 to 0.0068 LSB, time constants
at most 3.35 ns, highest gate over source 1.760 V).

**Small-signal runs with CLK high.** The model bench's array deck measures the input switch copy's time
constant in .ac runs after its transient. Their operating points were taken with CLK high, where the
refresh oscillator has no rest state, and each one fell back to a transient operating point, so the deck took
1330 s at ff_cold in CI. The deck now sets CLK low for those runs, which the switch copy does not see, and
takes 150 s there with the same figures (SNDR 60.73 dB, dnl 0.19 LSB, `signoff sim`, ff_cold).

**The tracking bench read a plate floating through a refresh as a slow plate.** The first tracking time
constant was taken 5 to 25 ns after the input edge. At ss, -40 C, 1.98 V a refresh fell inside the edge,
the plates floated through it, and the constant read 1e9 ns. The bench now measures 8 to 14 ns after the
later of the edge and the end of any refresh that overlaps it. At ff, 125 C, 1.62 V with high passives a
refresh ends during the edge, and the bottom plates read 14 ns there because the input gates are still
rising. That figure includes the gate's own rise and overstates the switch's time constant.

**gmin sets the cold end state.** At -40 C the boosted nodes sit on leaks of femtoamperes, and the default
gmin of 1e-12 S pulls them toward ground: TOPG over VCM reads 0.511, 0.559, 0.605 and 0.644 V at gmin of
1e-12, 1e-13, 1e-14 and 1e-15 S (ss_cold, operating point with the refresh ramp held empty). The tracking
bench starts from the default, which lies below the real end state, so its first refresh starts from a
harsher state than the circuit would. It prints the end state at 1e-14 S beside it.

**Tracking bench.** The bench starts from the operating point of the tracking state, steps the input over
the full range 400 ns before the hold edge in each direction, and compares the sampled top-plate difference
with that of a fresh 500 ns phase on the same input. The runs below are `signoff sim` on the extracted array
at commit 9a59aa7, whose clock generator enables the ramp from CLK.

| Corner | Error against a fresh phase | Top, bottom time constant | Lowest, highest gate over source | First refresh, period | REF, BUSY |
|---|---|---|---|---|---|
| tt | 0.0024 LSB | 2.72, 1.47 ns | 1.392, 1.621 V | 1.25, 1.30 us | 47, 205 ns |
| ss_cold | 0.0033 LSB | 3.14, 3.26 ns | 1.292, 1.471 V | 1.58, 1.66 us | 63, 281 ns |
| ss_hot | 0.0115 LSB | 4.44, 4.37 ns | 1.280, 1.482 V | 1.71, 1.78 us | 56, 258 ns |
| ff_cold | 0.0083 LSB | 2.17, 1.43 ns | 1.537, 1.744 V | 0.92, 0.96 us | 37, 159 ns |
| ff_hot | 0.0049 LSB | 1.98, 3.35 ns | 1.358, 1.760 V | 1.02, 1.06 us | 37, 164 ns |
| ss_cold_hv | 0.0024 LSB | 2.14, 3.62 ns | 1.614, 1.778 V | 1.51, 1.58 us | 58, 250 ns |
| ss_hot_hv | 0.0019 LSB | 2.76, 2.99 ns | 1.580, 1.823 V | 1.68, 1.74 us | 56, 259 ns |
| ff_cold_lv | 0.0053 LSB | 2.77, 1.47 ns | 1.226, 1.413 V | 0.95, 0.99 us | 38, 172 ns |
| ff_hot_lv | 0.0158 LSB | 2.90, 3.09 ns | 1.094, 1.431 V | 1.03, 1.08 us | 37, 164 ns |
| ss_cold_hv_rc | 0.0063 LSB | 1.72, 1.43 ns | 1.533, 1.728 V | 0.90, 0.94 us | 35, 147 ns |
| ff_hot_lv_rc | 0.0244 LSB | 5.47, 13.62 ns | 1.109, 1.447 V | 1.74, 1.81 us | 61, 279 ns |

The lowest gate over source is always the top-plate gate over VCM, taken just before each refresh after the
first and at the hold edge. The highest is an input gate. `make halfstep` on the five corners at the same commit read the
same figures at 1 ns and at 0.5 ns within 0.006 LSB, 0.15 ns and 0.03 V. Each run took 50 to 90 s of ngspice time at 1 ns and 85 to 175 s at 0.5 ns.

The refresh adds 4.9 uA to the analog supply while the converter tracks at tt (power bench, idle window of a
long tracking phase, 52.99 uA against 48.10 uA on the circuits without the refresh at commit 5f26590), and
0.43 uA at 1 MS/s, where the ramp is charged in each tracking phase and emptied at the hold edge (60.48 uA
against 60.05 uA).

## Drawn array

The split array is drawn by `layout/split_dac.tcl` (`make layout`) and extracted by `signoff`. The failures
below were met while it was drawn.

**Vias on the MIM top plates.** A metal-5 strap over the MIM top plates was refused by the kit's rules. The
top plates are strapped in metal 4 through the generator's own vias.

**Via pad area.** A via pad smaller than the met3.6 minimum area failed DRC. The pads are drawn at the minimum
area.

**The LSB array read 2.5 % light.** The bridge had been sized for an estimated 8 fF on the LSB node, while the
extraction gave 39 fF. The bridge is now 4.15 um by 4.15 um, from the extracted 36.8 fF of the LSB node to
ground and the 2.08 fF from the LSB node to the main top plate, counted as part of the bridge (weights,
extracted, tt).

**Bit 2 weight short of settling.** The weights bench first read each step after too short a wait, and
weight 2 came out wrong. Each half-step now settles for 78 ns and the bench prints the residual.

**Bit 4 coupled to the bridge's bottom plate.** A switched LSB plate beside the bridge coupled to the main
node and moved the LSB weights. The termination unit, which does not switch during a conversion, is now the
one placed beside the bridge.

**A stale GDS passed.** Magic keeps running after a script error, so a GDS of an earlier run could be signed
off. `make layout` removes the GDS first, and its absence fails the build.

## DAC settling

**LSB bottom plates pulled below ground (V2 of the review).** When bit 4 was cleared, the clearing NMOS of
the larger bit dragged the LSB node down before the small PMOS switches of the LSB bits could hold their
plates, and the 1 um PMOS switches then slewed from below ground. BP3 reached -0.50 V. The reference switches
are now sized for equal drive a unit in both arrays (PMOS 1 um a unit, P-side NMOS 1/16 and N-side NMOS 1/4
of the PMOS width), the bit-4 driver is doubled and the replicas follow the new sizes. The lowest bottom
plate is now -0.17 V at ss_cold (timing, extracted array, five corners, CI at commit 6f57f5d).

**The top plate crept after a full-scale first decision (dac_residual_lsb 0.126 at ss_hot).** The timing
bench compares the top-plate difference 0.5 ns before each latch clock with a second pass whose timers are
held off longer. At ss_hot the first decision of the +1.1 V conversion read 0.126 LSB off the settled pass,
and the other decisions under 0.03 LSB. A scratch run that printed the nodes every 5 ns after the hold edge
found TOPN creeping by 2.5 mV with a time constant of about 7 ns after EN, and the same tail 7 ns later when
EN was delayed by 7 ns, so it was not the sampler's gates. TOPN at 1.39 V held the preamplifier's on device
in deep triode (drain 0.49 V, tail 0.48 V), so its output and tail settled together through the 24 kOhm load
and pulled the top plate through the whole gate capacitance. Two minimum-size diode-connected NMOS across
the preamplifier's outputs now clamp the swing, the on device stays out of deep triode, and the same scratch
run read 0.008 LSB.

**The first decision at ss_hot settles less (not traced).** With the top-plate gate driver and Gear, the
timing bench reads the first decision of the second conversion at ss_hot 0.093 LSB from its settled pass
(CI at commit f0902d3), against 0.0085 LSB with the PMOS switches and the trapezoidal rule before. The goal
of 0.1 LSB is still met, with 7 % to spare, and the other corners read 0.0035 (ss_cold) to 0.0099 LSB
(ff_cold). The figure holds at half the step (0.0919 LSB at 0.5 ns, `make halfstep`), so it is not the
step. The cause was not traced in this release. The change of integration method and the top-plate gate's
falling edge, which ends a few nanoseconds after the hold edge at ss_hot, are the two candidates.

## Comparator

**Latch hysteresis.** The first SR latch drove a floating NMOS, and a large previous decision biased the
next one. The SR latch now drives grounded NMOS devices, and the overload recovery is 7.6 ns at ss_hot
(latch alone, 10 mV after a full-scale decision).

**DOUT too close to READY.** The loop clocks DOUT on READY, and the first latch had READY and DOUT rising
together. READY is now delayed through a small RC, so DOUT is stable at least 0.36 ns before READY (latch,
ss_cold and ff_hot).

**Wrong decision after an overload at ss_hot.** The first latch bench stepped the input 2 ns after the latch
clock fell and clocked again 8 ns later. At ss_hot a decision of -0.1 mV right after one of +100 mV then came
out high, because the preamplifier's resistor loads had not brought its outputs back from the overload. In the
converter the latch clock waits for the settling delay after each DAC step, so the bench now steps the input
0.5 ns after the latch clock falls and clocks 13.5 ns later, the RC timer's delay at typical. Every corner
then decides correctly (latch bench, schematic, five corners). The RC timer is longer than that at the slow
corners, where the preamplifier is slowest.

**Wrong decisions at ss, -40 C, 1.98 V (the trapezoidal rule's, see Time step).** The transfer bench read 1.2 LSB at
ss_cold_hv, with -0.8067 V and +0.66 V each one code low. A scratch run at that crossing, with the 8/0.7
top-plate switch tried at the time (see Array and references), that converted +0.22 V, -0.8067 V three
times, -0.5133 V and +0.66 V three times read -0.5133 V as 291 against 293.4 on the fitted line, while tt
and ss_cold read 293. With the 4/0.35 switch the same order read 293 there and -0.8067 V as 167 the first
time and 168 after it. The state at each hold edge was clean (top-plate difference under
1 uV, every bottom plate within 1 uV of the input, LP and LN at their rails), so the previous conversion left
nothing in the array. The eighth decision of that conversion (bit 2) had -2.84 mV on the top plates, as at
ss_cold, and +25 mV at the latch inputs 0.5 ns before the latch clock, and the latch pulled LN low, the wrong
way. LN was already 45 mV below LP when the latch clock was a fifth of the way up. Two changes each gave 293
in that scratch run: equal inverters on LP and LN ahead of a NOR for READY, in place of the NAND that loads
LP and LN unequally, and removing the preamplifier's output clamp. With the inverters, the transfer bench at
ss_cold_hv then read -0.0733 V three codes high (484 against 481.2, 2.8 LSB), again a wrong bit-2 decision,
against about 34 mV at the latch inputs. Neither change removes the cause, so the latch is kept as it was.
The cause was later found in the simulator: with Gear integration every code at that crossing reads the
same at 1 ns and 0.5 ns (Time step). The latch bench alone decides every case correctly at ss_cold_hv (dout lead 0.51 ns), so the
cause lies in the latch's drive from the preamplifier inside the converter, where its input common mode is
about 1.6 V and the latch clock pulls both preamplifier outputs down by 0.35 V.

**Comparator bench.** The latch bench holds the preamplifier's inputs through 100 ohm from stiff sources,
so it cannot show what the floating top plates, the clock generator and the logic do to a decision. The
`comparator` bench drives the preamplifier and latch as the converter does. Each top
plate carries the array's units (16, 8, 4, 2 and 1, the sampling unit, and the bridge to 32 LSB units with
36.8 fF), 1.14 pF a side besides the preamplifier, and is released by the array's own top-plate switches to
VCM from the references block. The 16 units step through 600 ohm from a sampled level of 0.05 V or 1.15 V to
ground or VREF while EN is high, and return about 3 ns after the first READY. One unit steps through 10 kohm
by about 11 mV for the quarter LSB. The whole clock generator runs its own self-timed loop, so the latch
clock's edge, the settling delay and the reset are the converter's, and a small XSPICE counter stands in for
the loop and raises DONE after the second READY. DOUT drives the D pin of a sky130_fd_sc_hd__dfrtp_1 and an
input of a nand2_1, and READY drives the clkdlybuf4s50_2 that the flow places ahead of the READY tree, each
from the kit's transistor netlists.

Each of eight conversions makes a full-scale decision and then a quarter-LSB decision, with the signs
(+,+) (+,-) (-,+) (-,-) (-,-) (-,+) (+,-) (+,+). After the second decision the latch stays in reset for
over 100 ns, and the preamplifier's output difference 190 ns after the hold edge is taken as settled. The
gain is the settled output difference of the four plus conversions less that of the four minus conversions,
over the same difference of the settled top plates, so the preamplifier's offset drops out. `kick_lsb` is the
largest output difference at the second latch clock (CLKL through 10 % of VDD) less the settled one, over
that gain, in LSB of 2.344 mV.

The bench integrates with Gear and reltol = 1e-4. At the default reltol of 1e-3 the quarter-LSB residue on
the plates depended on the step: at tt its offset (half the sum of the plus and minus readings, which
should be near zero) read 0.095 mV with a 0.4 ns step and 0.016 mV with 0.2 ns, and the kick read 0.074 and
0.025 LSB. With reltol = 1e-4 the offset reads 0.012 mV at tt with the 0.4 ns step. The converter benches run at the default reltol, and a
residue of a fraction of an LSB on the floating plates is just what that tolerance leaves loose.

The table gives each run on the schematic (the bench holds no drawn block) with the lvt PMOS top-plate
switches of that time, with the bench's 0.4 ns step and, where it was run, half of it. With the NMOS
top-plate switches on their bootstrapped gate, CI at commit f0902d3 and `make crossings` read no wrong
decision and a kick of 0.0002 to 0.0008 LSB at the five corners and the six crossings, so most of the kick
below was the PMOS switches' leak between the decision and the settled reading. The residue is the settled top-plate difference of the quarter-LSB
conversions, and the reset is the time CLKL stays low ahead of the second decision.

| Corner | Wrong decisions | Kick, 0.4 ns | Kick, 0.2 ns | Gain | Quarter-LSB residue | READY period | Reset |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.012 LSB | 0.018 LSB | 8.98 | 0.62 to 0.66 mV | 18.18 ns | 16.69 ns |
| ss_cold | 0 | 0.010 LSB | not run | 8.06 | 0.64 to 0.74 mV | 25.19 ns | 22.87 ns |
| ss_hot | 0 | 0.017 LSB | not run | 8.60 | 0.60 to 0.71 mV | 27.58 ns | 25.25 ns |
| ff_cold | 0 | 0.006 LSB | not run | 8.95 | 0.62 to 0.67 mV | 12.50 ns | 11.48 ns |
| ff_hot | 0 | 0.032 LSB | not run | 9.55 | 0.48 to 0.73 mV | 14.72 ns | 13.58 ns |
| ss_cold_hv | 0 | 0.013 LSB | not run | 8.54 | 0.68 to 0.71 mV | 20.93 ns | 19.30 ns |
| ss_hot_hv | 0 | 0.023 LSB | not run | 9.00 | 0.60 to 0.68 mV | 24.86 ns | 23.06 ns |
| ff_cold_lv | 0 | 0.016 LSB | not run | 8.46 | 0.61 to 0.68 mV | 14.12 ns | 12.79 ns |
| ff_hot_lv | 0 | 0.017 LSB | not run | 9.09 | 0.19 to 1.06 mV | 16.31 ns | 14.86 ns |
| ss_cold_hv_rc | 0 | 0.010 LSB | 0.012 LSB | 8.90 | 0.60 to 0.67 mV | 13.48 ns | 12.14 ns |
| ff_hot_lv_rc | 0 | 0.019 LSB | not run | 8.60 | 0.05 to 1.28 mV | 25.79 ns | 24.09 ns |

No wrong decision was read at the five corners or the six crossings, and the preamplifier carries at most a few
hundredths of an LSB of kick into the decision after a full-scale one. The half step moves the kick by less
than 0.01 LSB at tt and ss_cold_hv_rc, the two runs that were repeated with it. The clock generator's loop gives the converter's shortest reset: the READY period reads 13.48
ns at ss_cold_hv_rc, against 13.23 ns in the timing bench at the low-passive crossing recorded under
Crossings, and 25.19 ns against 24.88 ns at ss_cold. At ss_cold_hv_rc the preamplifier and latch therefore
decide right when they are driven as in the converter, which supports the reading of the converter's wrong
decisions there as ringing of the trapezoidal rule and not as a fault of the comparator. No circuit was
changed.

At ff_hot the quarter-LSB residue reads about 0.11 mV lower after a plus full-scale decision and 0.11 mV
higher after a minus one (0.48 to 0.73 mV), at ff_hot_lv by about 0.43 mV (0.19 to 1.06 mV) and at ff_hot_lv_rc by about 0.6 mV (0.05 to 1.28 mV),
so the decision after a plus full-scale one there sees almost no residue; meanwhile the bit-9 units return exactly to their sampled level. The
plates lose charge while they sit 0.5 V from VCM for about 30 ns. This looks like the top-plate leak of the
hot fast corners (case B2 of the design review) rather than the comparator, though the bench does not
separate the two. The settled reading comes about 150 ns after the
decision, so at the hot corners the kick also holds some of that leak and is an upper bound.

**Preamplifier noise.** A 10 um2 input pair gave 0.36 mV rms (noise, ss_hot), above the specification's
0.35 mV. The pair is now 40 um by 0.5 um a device, which gives 0.217 mV at tt and 0.256 mV at ff_hot.

### Offset budget

The offset bench integrates with Gear at ngspice's default reltol of 1e-3 and its 0.1 ns step. Seeds 1 to 5
at tt (extracted array, run once outside CI) read the same at the 0.05 ns step, and at reltol 1e-4 and 1e-5
0 to 0.125 mV higher, at most two steps of the bisection's 62.5 uV (one step or none on four seeds at 1e-4
and on three at 1e-5).

Each share below is the offset sigma of 30 fixed-seed samples of the offset bench at tt with only that share's
devices mismatched (`make offset-shares`, Gear, schematic array). Every other device of the kit had its
mismatch turned off inside its subcircuit. A sigma from 30 samples is known to about 13 % (one sigma).

| Share | Devices | Offset sigma |
|---|---|---|
| Preamplifier input pair | XM1, XM2 of the preamplifier | 0.99 mV |
| Preamplifier loads | XRP, XRN | 0.32 mV |
| Latch, referred through the preamplifier | every device of the latch | 1.06 mV |
| Whole converter (all devices, schematic array, `signoff sim` of the offset bench with `--schematic`) | | 1.47 mV |
| Whole converter (CI, all devices, extracted array) | | 1.67 mV |

The three shares add in quadrature to 1.49 mV, against 1.47 mV with all devices on the same array, so the
tail, the array and the sampler add little. The pair and the latch are the shares that a trim of
later work has to cover.

## Bias

**Start-up clamp at ss_cold.** The first start-up device tied PBIAS to NBIAS, and at ss_cold it held the
bias at a wrong point. The start-up leg now pulls PBIAS towards VSS until NBIAS rises.

**Long PMOS out of model range.** A PMOS of L = 20 um gave a Pclm error in the kit's models. The device is
three series PMOS of L = 8 um.

**Start-up fault too weak.** Before the NBIAS decoupling MIM was added, the planted start-up fault still
started from leakage within the bench. With the decoupling capacitor the faulty bias stays off and the
startup row fails at every corner.

## Logic and co-simulation

**XSPICE time step too small.** Round bridge and d_cosim delays landed on the same time points as the clock
edges and stopped ngspice with "timestep too small". The delays are 0.513 ns (adc_bridge), 2.13 ns (d_cosim)
and 0.307 ns (dac_bridge).

**False VALID at start-up.** Verilator starts every register at zero, and DONE taken as the inverse OR of
the one-hot pointer was then high before the first conversion. DONE is now bit 0 of the pointer, so the
all-zero state is idle with DONE low.

**Reset needs an edge.** The asynchronous resets act on an edge in simulation, so an RST_N held low from time
zero left the outputs unknown in Icarus. The loop testbench drops RST_N after time zero, and the converter
benches hold RST_N low until 1.5 us and release it through 1 kOhm.

**The loop's flow needed a longer DOUT hold and a delayed READY.** In the stock flow (flow/run.tcl) DOUT was
first held only until the latch reset, 0.22 ns (ff_cold) to 0.66 ns (ss_hot) after READY in a scratch
transient of the clock generator. No register closes hold in that window at the slow corner with a 5 % derate.
The latch's set-reset stage keeps DOUT through the reset until the next decision, which comes at least 10 ns
after READY and leads the next READY by at most 1.07 ns (latch bench), so the constraint now holds DOUT for
8.9 ns. With DOUT only 0.3 ns ahead of READY, its capture then missed setup at the slow corner by 0.41 ns. A
delay cell (clkdlybuf4s50_2, about 1 ns slow) ahead of the READY tree moves the capture later, paid for out
of the 3 ns from READY to the trial code, which reads 2.705 ns at the slow corner. TRACK's earliest rise, 3.7
ns after the buffered clock (3.79 ns at ff_hot in the same scratch runs), bounds the clear against the output
register's capture, whose hold slack reads 3.845 ns at the fast corner. The flow excludes the preset
flip-flops (1.2 ns from clock to Q), so the MSB of the trial code is stored inverted.

**Icarus and $isunknown.** Icarus 13 reports a concatenation as unknown under $isunknown. The loop testbench
gathers the outputs into one vector before it checks them.

## Model

The model bench (`model`) simulates, at each corner, the array with its drivers, sampler, clock generator and
the preamplifier on its top plates (bench/model_array.sp), the preamplifier's .noise (bench/noise.sp) and the
comparator's offset (bench/model_comparator.sp), writes the model's parameters and converts a 4096-point sine
on the model. Each sample of the array run is held at the code whose lower edge it sits on, so the residue
stays within a few LSB, where the preamplifier's input capacitance does not change.

**The LSB bits were set while tracking.** The first array run set each sample's trial code during tracking,
when the MSB drivers are off. The LSB array's drivers drive their trial state while tracking, and the node
reset took the bit in, so bits 0 to 4 read steps near zero and the weights gave 2.06 LSB of DNL (model, tt,
extracted). The bits now change 15 ns after the hold edge.

**A sample at the rail read off its line.** With VINP at 0 V (-1.2 V differential), the residue read 0.47 mV
above the line through the samples 2.3 mV and 18.75 mV above it, and the gain between the first two read
1.040 against 0.810 between the other two (model, tt, extracted). The samples now stay within plus and minus
0.6 V: bits 0 to 8 are read from code 512 at 0 V, bit 9 from the pair at -0.6 V and +0.6 V.

**The first sample came from the operating point.** A bottom plate that floats at the operating point (the
planted driver fault below) moved the first sample and the gain read 0.33, so the bench stopped. The run now
converts once before its first sample, so every sample starts as a conversion leaves the array.

**Time step.** The array run at tt read every residue within 8.7 uV of itself with half its 1 ns step
(0.005 LSB at the top plates) and tau within 0.03 %, with 31 s and 60 s of ngspice time (model_array, tt,
extracted, commit 474e918).

**Agreement.** Model and transistors read at most one code apart at tt, ss_hot and ff_cold (transfer, extracted,
`signoff sim` at commit 474e918). At tt the two levels that differ are +0.0733 V (543 on transistors, 544 on
the model) and -0.22 V (419, 418), the level that also moves by one code with half the time step on
transistors. The transistors' codes follow the ideal quantiser, so the 0.8 LSB after the endpoint fit is the
rounding of the 16 levels, which step 62.6 codes, and not a bow of the transfer.

**Faults that did not move the SNDR.** The model's SNDR falls below 56 dB only when the comparator noise
reaches about 1 mV at the top plates, because noise drawn at each decision costs less than the same noise at
the input. Slips in the preamplifier and bias read, in the noise bench at ff_cold: the tail at one finger
0.725 mV (gain 1.45), at two fingers 0.434 mV, the pair at a tenth of its width 0.384 mV, the bias resistor
two, four and ten times long 0.303, 0.514 and 0.633 mV (the start-up leg holds the core at 5.8 uA). A load
resistor a tenth as long, or ten times as wide, leaves a gain near 1 whose Cgd feedthrough never falls to the
-3 dB point, and the noise bench prints no figure. None of these fails the SNDR row by 2 dB, so the planted
fault is a driver slip that reaches the weights.

**The first driver fault was not caught at ff_hot.** The first slip gated bit 4 by EN like the MSB bits, so
that it floats while tracking (model, ff_cold: SNDR 37.3 dB, DNL 32.2 LSB). In CI at commit fc48e83 its
floating plate moved with the history of the run at the hot corners: the two samples at code 512 read 11.4
and 20.4 mV against 1.4 and 16.1 mV without the fault, the gain read 0.48, and the model bench stopped at
ff_hot, so the row was not measured there and the fault entry failed. The two samples at code 768 also read
1.7 mV apart, where the design repeats within 1 uV. The fault is now a hand edit of the generated driver
netlist that leaves the N side of bit 6 on the trial inputs of bit 5. Every plate stays driven, and the
model reads 27.6 dB at every corner (27.581 to 27.616 dB, DNL 64.3 to 64.6 LSB, `signoff sim` of the
patched copy).

## Time step

A figure that moves with the simulator's step is not a figure (V5 of the review). `make halfstep` ran the
transfer and timing benches at tt and ss_hot with the benches' 1 ns step and again with 0.5 ns, on the
extracted array with the repaired sampler and the clamped preamplifier (commit 0455d97, whose circuits are
those of this release).

| Bench, corner | 1 ns step | 0.5 ns step |
|---|---|---|
| transfer, tt | error 0.8 LSB, zero code 512 | error 0.8 LSB, zero code 512 |
| transfer, ss_hot | error 0.8 LSB, zero code 512 | error 0.8 LSB, zero code 512 |
| timing, tt | t_decide 188.36 ns, READY period 17.86 ns, residual 0.017 LSB, lowest plate -0.117 V | 188.26 ns, 17.97 ns, 0.0085 LSB, -0.118 V |
| timing, ss_hot | t_decide 282.72 ns, READY period 27.15 ns, residual 0.0085 LSB, lowest plate -0.125 V | 282.64 ns, 27.16 ns, 0.0073 LSB, -0.123 V |

At ss_hot all 16 codes agree. At tt one code of 16 differs by one: -0.22 V read 419 with the 1 ns step and
418 with 0.5 ns, and the error after the fit is 0.8 LSB with either step. The timing figures agree within
0.11 ns and the residual within 0.01 LSB. The converter's own transition lies close to that level at tt: the
first run of the same comparison (commit bfe8e32, before the sampler repair) read 418 there with both steps
and flipped -0.3667 V instead (355 and 356, 0.06 LSB from the ideal code edge). The benches' 1 ns step stands.

That comparison ran with the trapezoidal rule, which the converter benches then used.

### Trapezoidal rule and Gear

**Codes moved with the integration method at ss, -40 C, 1.98 V.** The transfer bench read 1.2 LSB at that
crossing with low passives (ss_cold_hv_rc), where the latch seemed to decide bit 2 the wrong way (see
Comparator). Four runs of the same transfer bench there, on the extracted array with the circuits of commit
83cb343 (before the top-plate gate driver), settle it:

| Method, step | Error after the fit | Model against transistors | Codes that differ from Gear at 1 ns | ngspice time |
|---|---|---|---|---|
| trapezoidal, 1 ns | 1.2 LSB | 1 code | +0.66 V reads 793, not 794 | 906 s |
| trapezoidal, 0.5 ns | 0.8 LSB | 1 code | +0.0733 V reads 543, not 544 | 1086 s |
| Gear, 1 ns | 0.8 LSB | 0 | | 1150 s |
| Gear, 0.5 ns | 0.8 LSB | 0 | none of 16 | 1369 s |

The trapezoidal rule moved a different code at each step, while Gear read all 16 codes the same at both
steps and equal to the model's. The top plates float during a conversion, and the trapezoidal rule rings on
a floating node. The wrong decisions at that crossing were therefore the simulator's and not the
circuit's. The transfer, timing, power and start-up benches now integrate with Gear, like the sampler and
the model's array run. The four runs shared the cores with other work, so their times compare only roughly.
Gear costs about a quarter more than the trapezoidal rule at the same step.

### Half-step runs of the final circuit

`make halfstep` ran the transfer bench at ss_cold_hv_rc and ff_hot_lv (commit f0902d3, Gear, 1 ns and
0.5 ns, extracted array). All 16 codes agree at both steps at both crossings: 0.8 LSB after the fit at
ss_cold_hv_rc, and the wrong first level of ff_hot_lv (see Crossings) is the same code at both steps, so
it is the circuit's. The sampler bench agrees at both steps at ff_cold and ff_hot (device voltage 2.052 and
2.021 to 2.026 V, top-plate lead 0.427 to 0.438 ns), and split_dac's weights bench reads the dnl row at
0.192 LSB (ff_hot_lv) and 0.256 LSB (ff_hot_lv_rc) at both its steps. The timing bench holds at half its step at ss_hot and ss_cold_hv_rc (ten decisions
in 282.53 and 282.55 ns, and 139.85 and 139.87 ns, READY period within 0.01 ns, DAC residual 0.0926 and
0.0919 LSB, and 0.0140 and 0.0145 LSB). The timing bench at the other corners and crossings, and the
transfer at the five corners
and the four other crossings, were not run at half the step with the final circuit, because the transfer
deck now takes 1500 to 2400 s of ngspice time beside other work, and this release had no time left for it. The
comparator bench's kick held at half its step at tt and ss_cold_hv_rc with the earlier top-plate switches
only.

### Sine at a crossing

`make sine` converts a coherent near-Nyquist sine on the whole converter with the extracted array
(bench/sine.sp) and fits it at its known frequency (scripts/sine_fit.tcl). The sine has 31 cycles in 64
conversions (484.375 kHz at 1 MS/s) and a peak of 1.1328 V differential (-0.5 dBFS). The clock stays high until
12.5 us, so the first hold edge comes after VCM has settled. Choose the corner or crossing with `CORNER`, the
integration with `METHOD` (gear or trap) and the step with `STEP`. `SINE_RERUN=yes` then reruns every code
more than 1 LSB off its fit at half the step, from three conversions ahead, and an outlier counts only if the
rerun converts it the same.

The transient has no device noise, so the SNDR is that of the codes alone. A record of 64 points also holds
only 64 quantisation errors, and an ideal 10-bit converter reads between 60.4 and 63.3 dB on this sine as it
moves by a fraction of an LSB or of the sample spacing. Every record is therefore given beside the SNDR of its
own fitted sine through an ideal quantiser (in parentheses).

The runs below used the circuits of commit 6f57f5d (bench at commit 1e3c03a), through `signoff sim` at one
ngspice process a run. The time is the deck's `rusage totalcputime`, which ngspice 45 prints as elapsed time
and which matched the user time within 2 % in a short run.

| Corner | Method, step | SNDR (ideal) | Largest error | RMS error | Codes over 1 LSB | Half-step rerun | Time |
|---|---|---|---|---|---|---|---|
| ss_cold_hv_rc | Gear, 1 ns | 61.25 dB (61.66 dB) | 0.618 LSB | 0.296 LSB | none | none needed | 3240 s |
| tt | Gear, 1 ns | 63.10 dB (63.23 dB) | 0.533 LSB | 0.239 LSB | none | none needed | 3039 s |
| ss_cold_hv_rc | trapezoidal, 1 ns | 56.01 dB (62.47 dB) | 2.823 LSB | 0.542 LSB | 40 (+1.10), 50 (-2.82), 61 (-1.99) | 40 reads 637 (+0.10), 50 reads 970 (+0.18), 61 reads 159 (+0.01), the Gear codes | 2846 s |
| tt | trapezoidal, 1 ns | 59.99 dB (63.04 dB) | 1.619 LSB | 0.342 LSB | 4 (+1.62) | 4 reads 574 (-0.38), the Gear code | 2677 s |

The goal of an SNDR at ss_cold_hv_rc within 0.5 dB of tt's with Gear at 1 ns is not met: the two read
61.25 dB and 63.10 dB, 1.85 dB apart. The gap lies in the quantisation of the two records and not in the
circuit. Each record reads within 0.42 dB (ss_cold_hv_rc) and 0.14 dB (tt) of an ideal quantiser on its
own fitted sine, and the fits differ by only 0.09 LSB of amplitude and 0.13 LSB of offset, which is enough
to move an ideal converter's SNDR by more than 1.5 dB on 64 points. Every Gear code lies within 0.62 LSB of
its fit, so no conversion needed a rerun. The Gear records have not been repeated whole at 0.5 ns. Windows
of four conversions at 0.5 ns with Gear read the same codes as the whole record at 1 ns: conversions 0 to 3
at ss_cold_hv_rc (754, 313, 668, 402, with the largest error of the record at conversion 1) and conversions
49 to 52 at tt (71, 970, 41, 992, with its largest error at conversion 52).

With the trapezoidal rule at 1 ns the same deck loses 6.46 dB against its ideal quantiser at ss_cold_hv_rc
and 3.05 dB at tt. Against the Gear record of the same corner, four codes of 64 differ at ss_cold_hv_rc
(conversion 50 by 3 codes, 61 by 2, 1 and 40 by 1) and four at tt (conversion 4 by 2 codes, 32, 39 and 55
by 1). Every rerun at 0.5 ns read the outlier back at the Gear code and
within 0.4 LSB of the fit, so all four outliers are the trapezoidal rule's and not the circuit's, and none
counts. Each window of four conversions took 304 to 360 s.

**The first conversion after a long phase met a refresh (circuits with the tracking refresh).** `make sine`
with Gear at 1 ns ran again at tt, at ss_cold_hv_rc and at ff_hot_lv at commit 50819bb, whose ramp was
enabled from CLKB. The enable only matters when CLK falls during REF itself, which none of these records
meets.

| Corner | SNDR (ideal) | Loss | Largest error | Codes over 1 LSB | Time |
|---|---|---|---|---|---|
| tt | 61.29 dB (61.38 dB) | 0.08 dB | 0.518 LSB | none | 3407 s |
| ff_hot_lv | 61.34 dB (61.62 dB) | 0.28 dB | 0.546 LSB | none | 2964 s |
| ss_cold_hv_rc | 31.64 dB (62.44 dB) | 30.81 dB | 70.05 LSB (conversion 0) | 43 | 3681 s |

At ss_cold_hv_rc the refresh runs every 0.94 us, and one began 90 ns before the first hold edge at 12.5 us.
BUSY held CLKB high until 57 ns after the falling CLK, so the first sample was taken late, on a sine that
moves by up to 3.4 V a microsecond, and conversion 0 reads 827 where the fit puts 757. The one wrong code
pulls the fit, so the others read up to 3.7 LSB off it. A least-squares fit of conversions 1 to 63 alone at
the same frequency, a one-off calculation outside the project's scripts, leaves each of them within 0.60
LSB (0.32 LSB rms) and places conversion 0 on the sine 61 ns after its clock edge. The circuit does what it
was designed to do, and the datasheet states the delay, but the sine goal is not met there and stays on the
pending list.

**A vector named after a node hid the node.** The first short run of the deck stopped at the second
conversion with "VALID of conversion 1 was not read". The control section had stored the valid flag in a
vector called `valid`, which replaced the node vector v(valid) for every later `meas`. The flag is now
called `good`.

## Run cost

CI's ngspice runs added up to 11,507 CPU-seconds in a clean clone before this work (transfer 4,175, timing
2,783, leak 1,235, offset 1,082, sampler 690, model 437, comparator 354, the rest under 300 each), about 96
minutes on a machine of two cores before the flow.

**Leak (not reduced).** A deck that read both leaks from two .dc sweeps with CLK held low, at gmin of 1e-14
and 1e-15 S, took 7 to 20 s a corner against 72 to 276 s for the transient, and on the circuits without the
refresh it read the hot corners as the transient does (0.0132 against 0.0146 nA on the top plate at ff_hot,
where the transient carries 1.5 pA of gmin at 1.5 V) and showed that the transient's cold-corner figures
are gmin's current. With the refresh oscillator in the clock generator its operating point first landed, at
ff, 125 C, 1.62 V with high passives, on the oscillator's DC state in which BUSY held CLKB high and EN low,
which the deck's own check of the switch states caught. The ramp's enable was moved from CLKB to CLK, which
removed that state, but the sweeps then failed to converge at gmin of 1e-14 or 1e-15 S at ff_cold and
ff_cold_lv, and at 1e-12 and 1e-13 S gmin's share broke the deck's bound. The transient deck is kept, and
its cost with it.

**Transfer.** A run at tt takes 80,731 time points and 369,329 Newton iterations. The supply ramp and the
11 us of tracking take 21 % of the points and 15 % of the iterations (96 s of 545 s). Each conversion takes
about 3,750 points, 2,300 of them in the ten decisions at steps of 40 to 75 ps that the truncation error
sets, and a quarter of all attempted points are rejected. A maximum step of 4 ns cut the accepted points by
16 % and the Newton iterations by 1.5 %, and the run took as long. A deck that started from the operating
point with the supplies up read the same 17 codes at tt and ss_hot in 12 to 14 % less time, but it dropped
the only check in CI of VCM settling from a cold start before the first conversion and the only run of the
tracking refresh on the whole converter, so the bench keeps its preamble. The 17 conversions are the bench's
rows and stay.

**Timing.** The timing bench now starts from the operating point with the supplies up, tracks for 11.3 us
as before, converts zero, +1.1 V, -1.1 V and -1 LSB, and repeats zero, +1.1 V and -1.1 V with the latch
clocks held off. The old deck's +1 LSB made the same ten trial codes as zero, and its other repeats carried
no worst case. The new deck reads t_decide, the READY period and the bottom plates as the old one did on the
same circuits (282.60 against 282.58 ns and 27.13 ns at ss_hot, 188.36 ns at tt), in 253 to 305 s against
395 to 469 s at ss_hot and tt. Its DAC residual at ss_hot reads 0.041 LSB against the old deck's 0.032 LSB,
because the old deck's supply ramp left VCM 5.3 mV short of its final value at the first hold edge, still
settling with a time constant of about 4 us; with the old deck's start the new sequence reads 0.031 LSB. At
half the step the new deck reads 0.042 LSB at ss_hot. A refresh can fall on the first hold edge (at
ss_cold_hv_rc it delays it by 60 ns), so the deck takes that edge from CLKB where CLKB falls more than 5 ns
after CLK. The earlier release's 0.093 LSB at ss_hot was read by the old deck on the circuits without the
refresh. The cause of the change was not traced further.

**This release in CI.** A clean clone at commit a40be02 with an empty HOME and nothing else running passed
`.ci/run` in 1621 s of wall time with 10,852 s of ngspice time in all: transfer 5,101, timing 1,735, offset
1,241, sampler 536, model 377, the SNDR fault 368, leak 353, power 338, tracking 311, comparator 284, and the
rest under 70 s each. The sum stays over the 8,000 s that a machine of two cores would need to finish CI in
time. The transfer bench is the reason: its 17 conversions are its rows, its cost is set by the decisions'
time steps and not by the preamble or the maximum step, and it read 4,175 s in the clean CI before this
release, so the refresh and the run-to-run spread of a shared machine move it by a fifth. Cutting it needs a
cheaper integration of the decisions with half-step evidence at every corner, which was not attempted. The
sampler bench's operating point at ff_cold still converges only through ngspice's transient fallback, which
`signoff` notes; its figures there match the earlier release's.

## Sign-off configuration

**Goals on bench figures were never judged.** The first goals on the latch, sampler and settling figures
named the bench figures directly (`latch.wrong_decisions`), and `signoff run` stopped on them with "this run
measured no figure", because a goal sees only the figures of a run's rows and a bench that no row uses is not
run at all. Each figure now has a row of the project's own with the same bound and `stretch = true`, and the
goals bound the rows' figures (`spec.dac_residual`). CI at commit 6f57f5d judged all eight.

**A step set from the command line did not reach the deck.** `signoff sim --at step=0.5n` writes its
`.param step=0.5n` ahead of the deck, and a deck that sets `.param step = 1n` itself then runs at 1 ns,
because ngspice keeps the later definition (a two-line deck confirms it). `make halfstep` therefore halves
the step in copies of the decks, in a copy of the project, and never through `--at`.

**The transfer bench ran out of its 30 minutes.** A half-step run of the transfer bench at tt, started while
ten simulations shared the eight cores, was stopped by its `minutes = 30` limit and printed nothing. The
scratch configurations of the runs outside CI (`make crossings`, `make halfstep`, `make sine`) give the long
benches two hours of wall time, and the sine deck ten. In CI the transfer decks then took 1523 to 1764 s
of ngspice time a corner beside the other benches, with Gear and the top-plate gate driver, and the deck at
ff_cold was stopped at 30 minutes. The transfer, timing and power benches now have an hour in CI.

## Crossings

`make crossings` runs the shortest bench of each block at the six crossings of the specification's ranges
that the five corners leave out: slow process at 1.98 V and fast process at 1.62 V, each at -40 C and 125 C
with the passives on the process's side (ss_cold_hv, ss_hot_hv, ff_cold_lv, ff_hot_lv), and the two
crossings of passives against transistors (ss_cold_hv_rc with low passives, ff_hot_lv_rc with high
passives). It also runs the timing bench at tt, ff_cold and ff_hot, and the transfer bench's 16 levels after
1 ms of tracking (bench/long_tracking.sp) at ss_hot and at ff_hot_lv and ff_hot_lv_rc. It works on scratch
copies of the configurations, so the locked corners stay as they are. The crossings are defined once, in
`scripts/corners.tcl`, for `make crossings`, `make halfstep` and `make sine`.

### Circuits with the tracking refresh

The runs below are on the extracted array. The comparator, leak and tracking benches ran at commit
d5242ee, whose circuits are those of this release. The sampler, noise, start-up, weights and transfer
benches ran at commit 50819bb, whose ramp was enabled from CLKB. That enable only matters when CLK falls
during REF itself, and none of those benches tracks long enough for a refresh before a hold edge except the
transfer bench, whose first hold edge at ff_hot_lv and ff_hot_lv_rc falls after the last refresh's BUSY has
ended (at least 230 ns before it by the refresh periods of the tracking bench).

| Bench | ss_cold_hv | ss_hot_hv | ff_cold_lv | ff_hot_lv | ss_cold_hv_rc | ff_hot_lv_rc |
|---|---|---|---|---|---|---|
| transfer: error after the fit, model against transistors | not run | not run | not run | 0.8 LSB, 1 code | not run | 0.667 LSB, 0 |
| comparator: wrong decisions, kick | 0, 0.0006 LSB | 0, 0.0003 LSB | 0, 0.0007 LSB | 0, 0.0002 LSB | 0, 0.0008 LSB | 0, 0.0002 LSB |
| comparator: READY period | 20.94 ns | 24.85 ns | 14.12 ns | 16.31 ns | 13.48 ns | 25.80 ns |
| leak: top plate, LSB node | 0.0038, 0.012 nA | 0.0136, 0.068 nA | 0.0044, 0.0030 nA | 0.0146, 0.149 nA | 0.0040, 0.0077 nA | 0.0142, 0.154 nA |
| weights: dnl | 0.256 LSB | 0.254 LSB | 0.192 LSB | 0.192 LSB | 0.193 LSB | 0.256 LSB |
| sampler: held error | 0.0612 LSB | 0.0511 LSB | 0.0688 LSB | 0.0657 LSB | 0.0741 LSB | 0.0502 LSB |
| sampler: top plates open ahead of the input gates | 0.795 ns | 0.764 ns | 0.838 ns | 0.725 ns | 0.738 ns | 0.764 ns |
| sampler: device voltage | 2.070 V (unmet) | 2.051 V (unmet) | 1.703 V | 1.660 V | 2.066 V (unmet) | 1.661 V |
| noise | 0.187 mV | 0.248 mV | 0.195 mV | 0.257 mV | 0.185 mV | 0.260 mV |
| startup | within the ramp | within the ramp | within the ramp | within the ramp | within the ramp | within the ramp |
| tracking: error, top and bottom time constants | 0.0024 LSB, 2.14, 3.62 ns | 0.0019 LSB, 2.76, 2.99 ns | 0.0053 LSB, 2.77, 1.47 ns | 0.0158 LSB, 2.90, 3.09 ns | 0.0063 LSB, 1.72, 1.43 ns | 0.0244 LSB, 5.47, 13.62 ns |

The transfer at ff_hot_lv, which read 125.7 LSB before the refresh, reads 0.8 LSB, and the same 16 codes at
0.5 ns (`make halfstep`'s step halving, run by hand in a copy of the tree at commit 1da5aac). At ss_hot the
same half-step copy reads the 16 codes that CI's full-step run of commit a40be02 reads. The timing bench at ff_hot_lv
reads the ten decisions in 166.97 ns with a DAC residual of 0.046 LSB, and 167.02 ns and 0.048 LSB at half
its step. The transfer at the four other crossings and the timing bench at the other crossings were not run
on the circuits with the refresh. The comparator at ss_cold_hv_rc first stopped with a time step too small,
because its operating point, taken with CLK high, sat on the refresh oscillator's DC state; the bench now
holds the ramp empty in its operating point, as the offset and model benches do. The leak at ss_cold_hv_rc,
which did not finish in the last release, reads 0.0040 and 0.0077 nA.

**After 1 ms of tracking.** `bench/long_tracking.sp` holds the whole converter (extracted array, Gear,
1 ns) in tracking from 1.2 us to 1012.5 us and then converts the transfer bench's 16 levels and 0 V at
1 MHz, each level 475 ns before its hold edge (`make crossings`, commit 62daf30, whose ramp was one 2400 um
resistor enabled from CLKB).

| Corner | TOPG, P gate, N gate over their sources at 1011.9 us | First code (-1.1 V) | Error after the fit | Zero code | Invalid codes | ngspice time |
|---|---|---|---|---|---|---|
| ss_hot | 1.294, 1.389, 1.392 V | 43 | 0.667 LSB | 512 | 0 | 9940 s |
| ff_hot_lv | 1.149, 1.248, 1.254 V | 43 | 0.8 LSB | 512 | 0 | 9244 s |
| ff_hot_lv_rc | 1.215, 1.302, 1.307 V | 43 | 0.667 LSB | 512 | 0 | 9105 s |

The 16 codes at ss_hot and at ff_hot_lv are those of the transfer bench there, and the gates sit within the
range that the tracking bench shows from its end state between refreshes (top-plate gate 1.094 V at the
lowest at ff_hot_lv), so the bench's end state is the one that the transient reaches.

### Circuits before the tracking refresh

The runs below are on the extracted array with the top-plate gate driver and Gear in the converter benches
(commit f0902d3, `make crossings` with `CROSSINGS_BENCHES` and `CROSSINGS_CORNERS` in three parts that shared
the cores with a CI run). The transfer at ss_cold_hv_rc and ff_hot_lv comes from the full-step half of
`make halfstep`, which is the same bench on the same configuration.

| Bench | ss_cold_hv | ss_hot_hv | ff_cold_lv | ff_hot_lv | ss_cold_hv_rc | ff_hot_lv_rc |
|---|---|---|---|---|---|---|
| transfer: error after the fit, model against transistors | 0.667 LSB, 0 | 0.667 LSB, 0 | 0.8 LSB, 1 code | 125.7 LSB, 134 codes (unmet) | 0.8 LSB, 1 code | 112.5 LSB, 120 codes (unmet) |
| comparator: wrong decisions, kick | 0, 0.0006 LSB | 0, 0.0003 LSB | 0, 0.0007 LSB | 0, 0.0002 LSB | 0, 0.0008 LSB | 0, 0.0002 LSB |
| comparator: READY period | 20.93 ns | 24.85 ns | 14.12 ns | 16.31 ns | 13.48 ns | 25.80 ns |
| leak: top plate, LSB node | 0.0022, 0.012 nA | 0.0136, 0.068 nA | 0.0018, 0.0025 nA | 0.0146, 0.149 nA | not finished | 0.0142, 0.154 nA |
| weights: dnl | 0.256 LSB | 0.254 LSB | 0.192 LSB | 0.192 LSB | 0.193 LSB | 0.256 LSB |
| sampler: held error | 0.0525 LSB | 0.0515 LSB | 0.0716 LSB | 0.0648 LSB | 0.0697 LSB | 0.0500 LSB |
| sampler: top plates open ahead of the input gates | 0.796 ns | 0.764 ns | 0.838 ns | 0.722 ns | 0.734 ns | 0.764 ns |
| sampler: device voltage | 2.073 V (unmet) | 2.051 V (unmet) | 1.706 V | 1.666 V | 2.067 V (unmet) | 1.658 V |
| noise | 0.187 mV | 0.248 mV | 0.195 mV | 0.257 mV | 0.185 mV | 0.260 mV |
| startup | within the ramp | within the ramp | within the ramp | within the ramp | within the ramp | within the ramp |

Every row that the five corners meet is met at the six crossings with two exceptions. The sampler's device
voltage misses wherever the supply is 1.98 V (Input sampler, and the pending list). The transfer misses at
fast process, 125 C and 1.62 V with either passives, on its first level alone: -1.1 V reads 177 (ff_hot_lv)
and 163 (ff_hot_lv_rc) against 43, with every other level on its code and VALID high, and the same code at
0.5 ns (`make halfstep`). That conversion follows the benches' 11 us of tracking while VCM settles. The top
plates follow VCM through that phase, but when the input steps 475 ns before the hold edge, TOPN jumps to
1.20 V and stays there, so the top-plate switches are off by then: the gate that the driver bootstraps on
VCM has drooped over the long tracking phase, where the 500 ns phase of a 1 MHz clock refreshes it. The
lvt PMOS switches held their gate from a supply and had no such limit. The fix is not made in this release
(one attempt, the driver as it stands), and the crossing stays on the pending list; a keeper that refreshes
TOPG while tracking, or a limit on the tracking time in the datasheet, are the candidates. The
comparator reads no wrong decision at any crossing, and the wrong decisions of the transfer bench at
ss_cold_hv_rc are gone with Gear (Time step). The dnl row reads 0.256 LSB at ff_hot_lv_rc, where the
top-plate leak read 0.78 LSB before the top-plate gate driver. The `leak` runs at ss_cold_hv and
ss_cold_hv_rc did not finish within 30 minutes while they shared the cores with a CI run. A rerun read
0.0022 and 0.012 nA at ss_cold_hv, and the rerun at ss_cold_hv_rc had not finished when this was written
(the leak deck takes about 1100 s of ngspice time at the cold corners).

### First crossings (two crossings, before the repairs)

The first run of the target covered ss_cold_hv_rc (then named ss_cold_hv) and ff_hot_lv_rc (then ff_hot_lv)
on the extracted array at commit 0455d97, with the trapezoidal rule and the lvt PMOS top-plate switches. It
read the transfer at 1.2 LSB and 0.67 LSB, the dnl row at 0.195 and 0.78 LSB, and the sampler's device
voltage at 2.003 V at ss_cold_hv_rc. The timing bench gave a shortest READY period of 13.23 ns and 25.49 ns
there, and of 17.86 ns at tt, 12.39 ns at ff_cold and 14.37 ns at ff_hot, all above the 10 ns floor under the
loop's 100 MHz strobe.

### Schematic array

The same target with `CROSSINGS_FLAGS=--schematic` ran at commit 0455d97, before the top-plate switch was
lengthened. It read the transfer at 3.0 LSB at ss_cold_hv and 0.73 LSB at ff_hot_lv, the lowest bottom plate
at -0.56 V at ss_cold_hv (timing) and the dnl row at 1.25 and 1.92 LSB (weights). The schematic no longer
holds the 36.8 fF of the LSB node that the bridge is sized for, so its LSB array weighs 3.9 % heavy (weights
at ss_cold_hv, LSB weights 1.0387) and its LSB node swings further. At ff_hot_lv the top-plate leak of the
shorter switch adds to it. These runs show why every figure is
judged on the extracted array, and none of them is quoted for the converter.

