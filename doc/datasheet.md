# kei-split datasheet

kei-split is a 10-bit, 1 MS/s differential successive-approximation ADC for the SKY130 process (sky130A
kit). It converts a plus and minus 1.2 V differential input at a 0.6 V common mode against a 1.2 V
reference, draws 60.5 uA from its analog supply at 1 MS/s, and holds 60.3 dB SNDR or better near Nyquist on
the real-number model at every corner. It is meant for housekeeping channels (rail and battery voltages,
load current) where readings are averaged, so its own noise sits well below one LSB (2.344 mV).

The input is sampled on the bottom plates of a 5+5 split array of cap_mim_m3_1 units with a fractional
bridge, through NMOS switches whose gates are bootstrapped. A resistor-loaded preamplifier drives a
StrongARM latch, and an asynchronous SAR loop, clocked by the NAND of the latch outputs (READY), steps
through the ten bits on its own timing inside the low half of the clock.

## Connecting the IP

| Port | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 1.62 V to 1.98 V |
| VDDD | supply | logic supply, same range |
| VSS | supply | ground |
| VREF | input | 1.2 V reference, decoupled on chip by 20 pF |
| VINP, VINN | input | differential input, 0.6 V common mode, each pin within 0 V to 1.2 V |
| CLK | input | up to 1 MHz, 50 % duty cycle at 1 MHz; high is tracking for any length, the falling edge is the hold edge |
| RST_N | input | active-low asynchronous reset of the loop and the output register |
| CODE9 to CODE0 | output | code of the last conversion, offset binary, 512 at 0 V differential |
| VALID | output | high when CODE holds a conversion that took all ten decisions |

Drive VREF from a source of 20 ohm or less. It delivers 11.3 uA on average at 1 MS/s (power, tt), in charge
packets at each bit decision, which the on-chip 20 pF absorbs. The top plates are
reset to VCM, three quarters of VREF, from an internal divider of 300 kohm whose 20 pF decoupling needs
about 10 us after power-up, so allow 10 us from the supply and reference to the first valid code.

Each input pin sees about 1.1 pF (32 units of 34.4 fF) while the clock is high, through a switch of about
55 ohm (a time constant of 31 ps on the 16 units of bit 9, model bench, tt). The benches drive each pin through 100 ohm and apply each level 475 ns before its hold edge. A
driver must settle its pin to a tenth of an LSB within the 500 ns of tracking.

CLK drives the conversion. While it is high the converter tracks. Its falling edge opens the top-plate
switches first, then the input switches, and only then enables the switch drivers. The ten decisions
follow on their own timing and end at most 282.5 ns after the hold edge (ss_hot). The rising edge of CLK
captures the code and DONE into the output register, and then resets the loop. A code therefore appears at the rising edge that ends its conversion and holds
for one clock period. A conversion that has not finished by the rising edge (no bias yet, or a decision that
never resolves) leaves DONE low, and VALID is low for that sample.

CLK may stay high for as long as the system likes, from the 500 ns of a 1 MHz clock to a clock stopped high
for hours. After 0.9 to 1.7 us of tracking, and about once a microsecond after that, the converter refreshes
the boost of its input and top-plate switches by holding the sampler alone for 35 to 61 ns. A falling CLK
edge that meets a refresh is held back until the plates have settled again, by at most 279 ns (ff, 125 C,
1.62 V, high passives, tracking bench), so keep CLK low for at least 600 ns whenever it was high for longer
than 0.9 us. The sample is then taken at the delayed edge. At 1 MS/s no refresh runs.

Assert RST_N after power-up. It clears the loop and the output register asynchronously, so CODE reads 0
and VALID low until the first conversion ends.

## Results

Every figure is from `signoff run` in CI on a clean clone, on transistors with the split array drawn and
extracted, unless its row says otherwise. "Model" rows come from the real-number model, whose parameters
the model bench simulates at the same corner.

| Figure | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Transfer, 16 levels over plus and minus 1.1 V, after an endpoint fit | at most 2 LSB | 0.667 (ss_cold, ss_hot) to 0.8 (tt, ff_cold, ff_hot) LSB | transfer, five corners, transistors, extracted |
| Code at 0 V differential, unfitted | | 512 at each corner | transfer, five corners, transistors, extracted |
| Model against transistors at the 16 levels | at most 1 LSB | 0 (tt, ss_cold, ss_hot) to 1 (ff_cold, ff_hot) code | transfer, five corners, model and transistors, extracted |
| SNDR, -0.5 dBFS at 497.8 kHz, 1 MS/s, 4096 points | at least 58 dB (60 dB stretch) | 60.32 (ff_hot) to 60.84 dB | model, five corners, extracted weights |
| SFDR, same record | | 80.8 (ff_cold) to 84.1 (ss_hot) dB | model, five corners |
| Systematic DNL | at most 0.6 LSB | 0.16 (tt) to 0.25 (ss_hot) LSB | model, five corners, extracted weights |
| INL | at most 1 LSB (stretch) | 0.10 to 0.18 (ff_cold) LSB | model, five corners, extracted weights |
| Comparator input-referred noise, estimate from .noise | at most 0.35 mV rms | 0.191 (ff_cold) to 0.253 (ff_hot) mV | noise, five corners, transistors |
| Converter offset, 30 fixed-seed mismatch samples | sigma at most 3.5 mV | 1.67 mV | offset, tt, transistors, extracted |
| Hold edge to the tenth decision | at most 450 ns | 261.5 (ss_cold), 282.6 (ss_hot) ns | timing, slow corners, transistors, extracted |
| Shortest READY period | at least 10 ns | 12.39 (ff_cold) to 27.12 (ss_hot) ns | timing, five corners, extracted |
| Analog and driver supply current at 1 MS/s | at most 100 uA | 60.47 uA | power, tt, transistors, extracted |
| Start-up, supply ramp to bias within 5 % | at most 10 us | within the 10 us ramp | startup, five corners, transistors |
| Loop codes against the model | 0 mismatches, 1024 codes | 0 mismatches, 1024 codes | loop, Icarus, model comparator |
| Outputs unknown after reset | 0 | 0 | reset, Icarus |
| Setup and hold slack at slow and fast corners, 5 % derate | at least 0 ns | 0.194 ns, 0.237 ns | flow, routed, OpenROAD |
| Detailed-route violations | 0 | 0 | flow, routed |
| READY to the trial code, slow corner | at most 3 ns | 2.705 ns | flow, routed |
| Logic power at 1 MS/s (READY ten times a conversion) | | 25.0 uW | flow, routed, tt Liberty, VCD of four conversions |

The figures that the specification leaves to the project are judged in the same run:

| Figure | Goal | Result | Bench |
|---|---|---|---|
| Wrong latch decisions, overload case included | 0 | 0 at each corner | latch |
| DOUT settled ahead of READY | at least 0.3 ns | 0.44 (ff_cold) to 1.07 (ss_cold) ns | latch |
| Wrong decisions on floating top plates, clocked by the clock generator | 0 | 0 at each corner | comparator |
| Preamplifier kick into the next decision | at most 0.1 LSB | 0.0002 (ss_hot) to 0.0007 (ff_cold) LSB | comparator |
| Held error of a near-Nyquist sine after a constant-delay fit | at most 0.25 LSB | 0.051 to 0.070 (ff_cold) LSB | sampler |
| Largest voltage across a sampler device | at most 1.98 V | 1.66 to 1.87 V; 2.052 (ff_cold), 2.025 (ff_hot) V, unmet | sampler |
| Top plates open ahead of the input gates | at least 0 ns | 0.427 (ff_cold) to 1.745 (ss_cold) ns | sampler |
| Leak of a top plate over 0.3 to 1.5 V, switch off | at most 0.5 nA | 0.0146 nA (ff_hot) | leak |
| Leak of an LSB node over its range, reset off | at most 16 nA | 0.148 nA (ff_hot) | leak |
| Sample after an endless tracking phase against a fresh 500 ns phase, full-scale step | at most 0.1 LSB | 0.004 to 0.014 (ss_hot) LSB | tracking, five corners, extracted |
| Tracking time constant of the top and MSB bottom plates from that state | at most 20 ns | 2.0 (ff_hot) to 4.4 (ss_hot) ns top, 1.4 (ff_cold) to 4.4 (ss_hot) ns bottom | tracking, five corners, extracted |
| Highest gate over source of a bootstrapped switch, refresh running | at most 1.98 V | 1.47 (ss_cold) to 1.76 (ff_hot) V | tracking, five corners, extracted |
| DAC residual at the latch clock | at most 0.1 LSB | 0.0037 (ss_cold) to 0.047 (ss_hot) LSB | timing |
| Lowest bottom plate after the hold edge | at least -0.3 V | -0.167 V (ss_cold) | timing |
| Capture of the code ahead of the loop's clear | at least 0 ns | 3.845 ns, fast corner | flow |

The items that stay open are on the pending list with their best figures, among them the sampler's device
voltage wherever the supply is 1.98 V (2.073 V at slow process, -40 C and 1.98 V, a crossing of the
specification's ranges). The converter is also run at the six crossings of the specification's ranges that
the five corners leave out (design notes, Crossings).

## Design choices

**Split array and bridge.** A binary array of 1024 units of 34.4 fF would put 35 pF on the input and
reference. The 5+5 split array needs 32 units for the MSB half and 32 for the LSB half of each side, with
one sampling unit a side, so the input sees 1.1 pF and the reference charge stays small. The bridge is a
fractional capacitor, (32 Cu + Cp_L)/31, sized from the extracted parasitic of the LSB node (36.8 fF), so
the LSB array weighs exactly one unit at the main node. A 1 % bridge error shows as about 0.3 LSB of DNL at
every 32-code carry, and the drawn array reads 0.15 to 0.26 LSB at its worst carry over the corners (model,
extracted weights). Only the MSB array and a sampling unit take the input, so full scale is exactly plus and
minus VREF and the LSB node stays within its rails for every code (lowest -0.021 V, transfer, ss_cold).

**Bottom-plate sampling with bootstrapped switches.** The top plates are released first at the hold edge, so
the sample is set by a switch whose terminals sit at VCM for every input and whose charge does not depend on
the signal. The input switches open next and no longer matter. A plain transmission gate of an lvt NMOS and a
standard PMOS spreads its on-resistance from 173 ohm to 20.1 kohm over the input range at ss_cold, an 11 ns
spread of the sampling time constant, which reads codes up to 16 LSB off on a near-Nyquist input. Each input
switch is therefore a single NMOS whose gate rides about 0.8 VDD above the input. Its time constant,
simulated at each corner by the model bench, moves by 7 ps over 0 to 1.2 V at tt, and the sampler's share of
the SNDR budget is below what a 4096-point record resolves (under 30 uV).

**Top-plate switches.** While the converter decides, each top plate floats between 0.3 and 1.5 V and must
hold its charge for up to 300 ns. A PMOS switch to VCM whose gate sits at VDD while off comes within a
threshold of conducting when a plate nears 1.5 V at 1.62 V, and at fast process and 125 C it drew about
45 nA, enough to read the drawn array's DNL at 0.78 LSB. Each top-plate switch is therefore a single NMOS
whose gate is grounded while converting, so its gate-source voltage stays at or below -0.3 V for any plate
voltage. While tracking, a third bootstrapped driver in the sampler lifts the gate to about VCM plus 0.8 VDD,
which also gives a lower on-resistance at ss, -40 C, 1.62 V than the PMOS had (1.7 kohm, a 2.5 ns time
constant on the plate, leak bench). Both switches share the driver, because both sources sit at VCM. Its
gate falls through VCM at least 0.43 ns before the input gates start to fall (sampler, ff corners), so the
sample is still taken by the top plates.

**Tracking of any length.** Each bootstrapped gate holds its boost on a 400 fF capacitor, and at 125 C and
fast process the subthreshold channels of its own charge and link devices bleed it back toward VDD by about
0.1 V a microsecond. A gate at VDD still closes an input switch near ground, but not the top-plate switches at
VCM or an input switch near the top of the range at 1.62 V, and the top plates would float. A PMOS beside the
top-plate switch would need about 90 um of standard device at ss, -40 C, 1.62 V, or an lvt device that leaks
45 nA at ff, 125 C, 1.62 V. A flying capacitor that tops up each boost capacitor would need switches whose
gates ride the boosted node, each a bootstrapped switch of its own, and a reference for the charge below VDD.
The converter instead re-bootstraps the sampler: a ramp in the clock generator, started by its own buffer
of CLK, holds the sampler alone for a few tens of nanoseconds once a microsecond. That recharges each
boost capacitor exactly as a hold phase does, so the boost returns to its start-of-tracking value and never
above it, and every device sees the voltages of a 1 MS/s conversion. The cost is the delay of a hold edge
that meets a refresh, stated under Connecting the IP. From the end state of an endless tracking phase, a
full-scale step 400 ns before the hold edge is sampled within 0.04 LSB of a fresh 500 ns phase at every
corner and crossing, with tracking time constants of at most 5.5 ns on the top plates (tracking bench).

**Preamplifier and latch.** The top plates sit at 0.9 V, so the preamplifier takes an NMOS pair, whose
mismatch constant is a third of the lvt PMOS's. The pair is 40 um by 0.5 um a device, sized for noise: the
noise estimate is 0.19 to 0.25 mV at the top plates. The resistor loads of 24 kohm set a gain of about 9 that
tracks the constant-gm bias over corners, and two minimum diode clamps keep a full-scale residue from
dragging the top plate through the pair's gate capacitance. The StrongARM latch takes the preamplifier's
outputs near VDD minus 0.45 V, and an SR stage holds DOUT through the latch reset. Offset sigma is 1.67 mV
at tt in CI (offset bench, extracted array). At tt on the schematic array the pair gives 0.99 mV, its loads
0.32 mV and the latch 1.06 mV (offset shares, design notes).

**Asynchronous loop.** The loop is clocked by READY and so takes each decision as soon as the latch resolves.
A synchronous loop would need an internal clock of 20 MHz or more to fit ten decisions in the 500 ns low
phase, and would give every decision the worst-case time. The ten decisions take 188 ns at tt and
283 ns at ss_hot (timing) of the 500 ns low phase. DONE gates the latch clock after the tenth decision, and the output register takes DONE with the
code, so an unfinished conversion is flagged instead of read as a code. The loop closes timing at 100 MHz at
the slow and fast corners in the stock OpenROAD flow.

**Settling delay.** Each latch clock waits for the later of an RC timer (res_high_po against MIM, about 15 ns)
and two replicas of the slowest DAC paths, a scaled MSB ground switch and a scaled PMOS switch to VREF on MIM
units, driven like the real ones. The replicas track the switches over process, supply and temperature,
where a bias-derived delay would shrink when hot while the switches slow down. The RC timer keeps the READY
period at 10 ns or more at fast corners. The top plates are within 0.047 LSB of their settled value at every
latch clock (timing, five corners, worst at ss_hot).

**Layout.** The split array and its switches are drawn by a Magic script from the kit's cap_mim_m3_1 and MOS
generators, common-centroid with a ring of dummy units, and pass Magic and KLayout DRC with no error and
Netgen LVS. The LSB-node wire never runs beside the main top-plate wire, because 1 fF between them moves the
DNL at each carry by about 0.8 LSB. The extracted array goes back into every bench of the converter.

![Drawn split array](split_dac_layout.png)

## Noise and linearity budget

The model splits its SNDR into terms by converting the same sine with one term at a time on an ideal
converter of the same gain. Each term's rms is its excess noise over quantisation alone, at the input.
A term under about 30 uV is within the scatter of one 4096-point record.

| Term (uV rms at the input) | Plan | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Quantisation | 677 | 674 | 674 | 674 | 674 | 674 |
| Comparator noise | 220 | 264 | 231 | 302 | 241 | 323 |
| Sampled kT/C noise | 100 | 95 | 73 | 97 | 94 | 115 |
| Sampler distortion | 140 | 15 | 18 | 27 | 0 | 15 |
| Bit weights | 200 | 111 | 130 | 172 | 177 | 179 |
| SNDR, all terms (dB) | 60.5 | 60.75 | 60.79 | 60.44 | 60.72 | 60.32 |

The comparator's share runs above the plan at the hot corners, where the latch's own noise, referred back
through the preamplifier's gain, rises with temperature. The sampler's share is far under the plan, because
the bootstrapped switch holds its time constant within 0.02 ns over the input. The weights' share stays
under the plan at every corner.

The comparator noise is an estimate. ngspice has no periodic noise analysis, so the preamplifier's output
noise is integrated from .noise into the latch input load, and the latch's own noise is estimated from its
input pair and referred back through the preamplifier gain. The model draws it once a decision.

## Capacitor mismatch

The systematic DNL above is the drawn array's own. Random mismatch adds to it. The kit's MIM model scales a
relative sigma of sw_mm_cmim = 0.47 % by the square root of the effective area (width and length each plus
0.15 um), which gives 0.113 % for a 4 um unit and 0.109 % for the 4.15 um bridge. A fixed-seed Monte Carlo
(`make mismatch`, scripts/cap_mismatch.tcl) draws every unit, the sampling and termination units and the
bridge of both sides independently, holds the LSB node's parasitic at its extracted 36.8 fF, and computes the
bit weights through the split array's charge equations. Over 20000 trials around ideal weights, the DNL at
the MSB transition has a sigma of 0.142 LSB (0.145 LSB analytically). The worst DNL over all codes has a
median of 0.14 LSB and a 95th percentile of 0.29 LSB, and the worst INL a median of 0.10 LSB and a 95th
percentile of 0.18 LSB. Around the extracted weights that the model bench measured (`make mismatch` with
`--steps` on the model's steps.txt of the CI run), the worst DNL has a median of 0.18 LSB and a 95th
percentile of 0.39 LSB at tt, and 0.29 and 0.49 LSB at ss_cold, the corner with the largest systematic DNL.
The worst INL's 95th percentile is 0.23 LSB at tt and 0.28 LSB at ss_cold. A 95th-percentile part therefore
stays within the 0.6 LSB limit at every corner.

## Conversions that miss the tenth decision

A decision whose input sits near zero takes longer as the latch regenerates from a smaller start. The
latch bench at ss_hot (latch alone, schematic) decides 1 mV in 1.70 ns and 10 uV in 1.96 ns, a regeneration
time constant of 58.1 ps. The tenth decision ends 282.7 ns after the hold edge at ss_hot, which leaves
217 ns of the 500 ns low phase before the rising edge captures DONE. A conversion misses only if one
decision takes 217 ns longer than usual, which needs an input below 1 mV times exp(-217 ns / 58.1 ps), about
1e-1622 V. With the residue at a decision spread over at least one LSB at the top plates (1.9 mV), the rate
of such conversions is below 1e-1620 per conversion. Metastability does not limit the converter, and
VALID low marks only conversions without bias.

## Plots

The plots are drawn by `make plots` (scripts/plots.tcl with gnuplot) from a sign-off run. Those below come
from the CI run of commit fc48e83, whose circuits, benches and figures are those of this release; only its
planted model fault was replaced after it.

![Model spectrum at the worst corner](model_spectrum.png)

![DNL and INL from the extracted weights](model_linearity.png)

![Transfer of the 16 levels, transistors and model](transfer_levels.png)

![Top plates during one conversion](top_plates.png)
