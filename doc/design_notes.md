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

**VCM disturbance.** The top-plate switches kick VCM by up to 1.6 mV at ff_hot for a few nanoseconds, and
0.034 mV remain at the hold edge.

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

**Preamplifier noise.** A 10 um2 input pair gave 0.36 mV rms (noise, ss_hot), above the specification's
0.35 mV. The pair is now 40 um by 0.5 um a device, which gives 0.217 mV at tt and 0.256 mV at ff_hot.

### Offset budget

Each share below is the offset sigma of 30 fixed-seed samples of the offset bench at tt with only that share's
devices mismatched (`make offset-shares`, schematic array of the converter before the bootstrapped sampler and
the switch resizing, transmission-gate input switches). Every other device of the kit had its mismatch turned
off inside its subcircuit. A sigma from 30 samples is known to about 13 % (one sigma).

| Share | Devices | Offset sigma |
|---|---|---|
| Preamplifier input pair | XM1, XM2 of the preamplifier | 2.06 mV |
| Preamplifier loads | XRP, XRN | 1.05 mV |
| Latch, referred through the preamplifier | every device of the latch | 1.84 mV |
| Whole converter (CI, all devices) | | 2.70 mV |

The three shares add in quadrature to 2.95 mV, within the spread of 30 samples of the 2.70 mV of all devices,
so the tail, the array and the switches add little. The pair and the latch are the shares that a trim of later
work has to cover.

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

**Icarus and $isunknown.** Icarus 13 reports a concatenation as unknown under $isunknown. The loop testbench
gathers the outputs into one vector before it checks them.

## Crossings

**Slow process, -40 C, 1.98 V, low passives (second review, case 3).** The transfer bench was run at this
crossing outside CI, with an extra corner added to a scratch copy of the limits. With the first top-plate
switch the error after the endpoint fit was 1.13 LSB. After the switch change above it is 1.53 LSB against
0.6 LSB at tt, zero input reads 512, and no code is invalid. Three levels read one code off their tt result:
732 (731 at tt, 731.0 ideal), 793 (794, 793.6) and 920 (919, 918.8). A scratch run at the same crossing that
converted +0.953 V three times in a row read 919 each time, so the 920 of the sweep comes from the level
before it, a disturbance under half an LSB at an input 0.26 LSB from a code edge; doubling the RC timer in
that scratch run read 919, 918 and 919, no closer to the sweep's 920, so a longer settling delay does not
explain it. The row is met there. The
other crossings of the specification's ranges are not run yet and stay on the pending list.
