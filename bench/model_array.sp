* kei-split array, sampler and preamplifier load for the model

.include ../ip/bias.sp
.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/sampler.sp
.include ../ip/split_dac.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp

* simulator step
.param step = 1n
.csparam step = {step}

* supplies through their source impedances
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VREFS REFS 0 {vref}
RREFS REFS VREF 20

* the sampler's ground as a named node
VGND VSS 0 0

* A first conversion at code 512, then thirteen samples, each tracked for 200 ns and held for 100 ns: hold
* edges at 0.3 us and every 0.3 us after. The first conversion sets every bottom plate as a conversion
* leaves it, so no sample starts from the operating point. Each sample is held at the code whose lower edge
* it sits on, so the residue on the top plates stays within a few LSB, where the preamplifier's input
* capacitance is constant; at larger residues its change would be read as weight. The inputs stay within
* plus and minus 0.6 V, away from the rails. Samples: code 512 at 0 V and at 8 LSB, 512 + 2^k at 2^k LSB
* for bits 0 to 8, then 256 at -0.6 V and 768 at +0.6 V for bit 9.
VCLK CLKS 0 pwl(0 {vdd}
+ 0.300u {vdd} 0.301u 0 0.400u 0 0.401u {vdd}
+ 0.600u {vdd} 0.601u 0 0.700u 0 0.701u {vdd}
+ 0.900u {vdd} 0.901u 0 1.000u 0 1.001u {vdd}
+ 1.200u {vdd} 1.201u 0 1.300u 0 1.301u {vdd}
+ 1.500u {vdd} 1.501u 0 1.600u 0 1.601u {vdd}
+ 1.800u {vdd} 1.801u 0 1.900u 0 1.901u {vdd}
+ 2.100u {vdd} 2.101u 0 2.200u 0 2.201u {vdd}
+ 2.400u {vdd} 2.401u 0 2.500u 0 2.501u {vdd}
+ 2.700u {vdd} 2.701u 0 2.800u 0 2.801u {vdd}
+ 3.000u {vdd} 3.001u 0 3.100u 0 3.101u {vdd}
+ 3.300u {vdd} 3.301u 0 3.400u 0 3.401u {vdd}
+ 3.600u {vdd} 3.601u 0 3.700u 0 3.701u {vdd}
+ 3.900u {vdd} 3.901u 0 4.000u 0 4.001u {vdd}
+ 4.200u {vdd} 4.201u 0)
RCLK CLKS CLK 50

* differential inputs (VINP - VINN) of the samples, applied as each tracking phase starts
.param x0 = 0
.param x1 = {8 * 2.4 / 1024}
.param x2 = {1 * 2.4 / 1024}
.param x3 = {2 * 2.4 / 1024}
.param x4 = {4 * 2.4 / 1024}
.param x5 = {8 * 2.4 / 1024}
.param x6 = {16 * 2.4 / 1024}
.param x7 = {32 * 2.4 / 1024}
.param x8 = {64 * 2.4 / 1024}
.param x9 = {128 * 2.4 / 1024}
.param x10 = {256 * 2.4 / 1024}
.param x11 = -0.6
.param x12 = 0.6
VINPS INPS 0 pwl(0 {0.6 + x0 / 2}
+ 0.700u {0.6 + x0 / 2} 0.705u {0.6 + x1 / 2} 1.000u {0.6 + x1 / 2} 1.005u {0.6 + x2 / 2}
+ 1.300u {0.6 + x2 / 2} 1.305u {0.6 + x3 / 2} 1.600u {0.6 + x3 / 2} 1.605u {0.6 + x4 / 2}
+ 1.900u {0.6 + x4 / 2} 1.905u {0.6 + x5 / 2} 2.200u {0.6 + x5 / 2} 2.205u {0.6 + x6 / 2}
+ 2.500u {0.6 + x6 / 2} 2.505u {0.6 + x7 / 2} 2.800u {0.6 + x7 / 2} 2.805u {0.6 + x8 / 2}
+ 3.100u {0.6 + x8 / 2} 3.105u {0.6 + x9 / 2} 3.400u {0.6 + x9 / 2} 3.405u {0.6 + x10 / 2}
+ 3.700u {0.6 + x10 / 2} 3.705u {0.6 + x11 / 2} 4.000u {0.6 + x11 / 2} 4.005u {0.6 + x12 / 2})
RINP INPS VINP 100
VINNS INNS 0 pwl(0 {0.6 - x0 / 2}
+ 0.700u {0.6 - x0 / 2} 0.705u {0.6 - x1 / 2} 1.000u {0.6 - x1 / 2} 1.005u {0.6 - x2 / 2}
+ 1.300u {0.6 - x2 / 2} 1.305u {0.6 - x3 / 2} 1.600u {0.6 - x3 / 2} 1.605u {0.6 - x4 / 2}
+ 1.900u {0.6 - x4 / 2} 1.905u {0.6 - x5 / 2} 2.200u {0.6 - x5 / 2} 2.205u {0.6 - x6 / 2}
+ 2.500u {0.6 - x6 / 2} 2.505u {0.6 - x7 / 2} 2.800u {0.6 - x7 / 2} 2.805u {0.6 - x8 / 2}
+ 3.100u {0.6 - x8 / 2} 3.105u {0.6 - x9 / 2} 3.400u {0.6 - x9 / 2} 3.405u {0.6 - x10 / 2}
+ 3.700u {0.6 - x10 / 2} 3.705u {0.6 - x11 / 2} 4.000u {0.6 - x11 / 2} 4.005u {0.6 - x12 / 2})
RINN INNS VINN 100

* Trial code of each sample, from 15 ns after its hold edge until the next clock rise. The LSB array's
* drivers follow T while tracking, so its bits must change after the hold edge.
VT9 T9 0 pwl(0 0
+ 0.315u 0 0.316u {vdd} 0.400u {vdd} 0.401u 0
+ 0.615u 0 0.616u {vdd} 0.700u {vdd} 0.701u 0
+ 0.915u 0 0.916u {vdd} 1.000u {vdd} 1.001u 0
+ 1.215u 0 1.216u {vdd} 1.300u {vdd} 1.301u 0
+ 1.515u 0 1.516u {vdd} 1.600u {vdd} 1.601u 0
+ 1.815u 0 1.816u {vdd} 1.900u {vdd} 1.901u 0
+ 2.115u 0 2.116u {vdd} 2.200u {vdd} 2.201u 0
+ 2.415u 0 2.416u {vdd} 2.500u {vdd} 2.501u 0
+ 2.715u 0 2.716u {vdd} 2.800u {vdd} 2.801u 0
+ 3.015u 0 3.016u {vdd} 3.100u {vdd} 3.101u 0
+ 3.315u 0 3.316u {vdd} 3.400u {vdd} 3.401u 0
+ 3.615u 0 3.616u {vdd} 3.700u {vdd} 3.701u 0
+ 4.215u 0 4.216u {vdd} 4.300u {vdd} 4.301u 0)
VT8 T8 0 pwl(0 0
+ 3.615u 0 3.616u {vdd} 3.700u {vdd} 3.701u 0
+ 3.915u 0 3.916u {vdd} 4.000u {vdd} 4.001u 0
+ 4.215u 0 4.216u {vdd} 4.300u {vdd} 4.301u 0)
VT7 T7 0 pwl(0 0
+ 3.315u 0 3.316u {vdd} 3.400u {vdd} 3.401u 0)
VT6 T6 0 pwl(0 0
+ 3.015u 0 3.016u {vdd} 3.100u {vdd} 3.101u 0)
VT5 T5 0 pwl(0 0
+ 2.715u 0 2.716u {vdd} 2.800u {vdd} 2.801u 0)
VT4 T4 0 pwl(0 0
+ 2.415u 0 2.416u {vdd} 2.500u {vdd} 2.501u 0)
VT3 T3 0 pwl(0 0
+ 2.115u 0 2.116u {vdd} 2.200u {vdd} 2.201u 0)
VT2 T2 0 pwl(0 0
+ 1.815u 0 1.816u {vdd} 1.900u {vdd} 1.901u 0)
VT1 T1 0 pwl(0 0
+ 1.515u 0 1.516u {vdd} 1.600u {vdd} 1.601u 0)
VT0 T0 0 pwl(0 0
+ 1.215u 0 1.216u {vdd} 1.300u {vdd} 1.301u 0)

* the latch stays reset, so no timer runs
VDONE DONE 0 {vdd}
VREADY READY 0 0

Xbias VDD 0 NBIAS bias
Xrefs VREF VCM 0 refs
Xclkgen VDD 0 VREF CLK READY DONE CLKB TRACK TOPSW TOPSWB INSW INSWB EN CLKL clkgen

* The operating point is taken with CLK high, where the clock generator's refresh ramp has no rest state;
* hold it empty there, as at the start of a tracking phase.
.ic v(xclkgen.ramp)=0
Xdrivers VDD 0 EN T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN drivers
Xsampler VDD VSS INSW INSWB VINP VINN GP GN TOPSW TOPSWB VCM TOPG sampler
Xdac VDD 0 VREF VCM VINP VINN TOPP TOPN TOPSW TOPSWB TOPG GP GN
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN split_dac
Xpreamp VDD 0 TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD 0 OUTP OUTN CLKL DOUT READYL latch

* logic inputs that the loop would load
CLDOUT DOUT 0 5f
CLREADY READYL 0 5f

* Copy of the MSB input switch XMIP9 and its 16 units, for tau against the input. Its gate sits above the
* input by the boost that the sampler delivered in the transient, and moves with the input in .ac.
VFX FX 0 dc 0 ac 1
VFB FG FX dc 1.4
XFM FX FG FD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.640 as=4.640 pd=32.58 ps=32.58
XFC0 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC1 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC2 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC3 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC4 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC5 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC6 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC7 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC8 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC9 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC10 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC11 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC12 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC13 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC14 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFC15 FD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CWFD FD VSS 16f

* one MIM unit alone, for the sampled capacitance of the kT/C estimate
VUX UX 0 dc 0.6 ac 1
XUC UX VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.options klu method=gear

.control
set num_threads=1
save v(topp) v(topn) v(gp) v(gn) v(vinp) v(vinn) v(fd) v(fx) i(vux)
tran $&step 4.3u
rusage totalcputime

* read each held residue 95 ns after its hold edge, and the boost 3 ns before it
echo "# model array: sample x_volts code residue_volts, boost input_volts boost_volts, tau input_volts seconds" > array.txt
let xs = 0 * vector(13)
let codes = 512 + 0 * vector(13)
let xs[1] = 8 * 2.4 / 1024
let i = 2
while i lt 11
  let xs[i] = 2^(i - 2) * 2.4 / 1024
  let codes[i] = 512 + 2^(i - 2)
  let i = i + 1
end
let xs[11] = -0.6
let codes[11] = 256
let xs[12] = 0.6
let codes[12] = 768
let boost_x = vector(26)
let boost_v = vector(26)
let i = 0
while i lt 13
  let hold = 0.6u + i * 0.3u
  let read = hold + 95n
  let before = hold - 3n
  let top_p = -10
  let top_n = -10
  let gate_p = -10
  let gate_n = -10
  let pin_p = -10
  let pin_n = -10
  meas tran top_p find v(topp) at=$&read
  meas tran top_n find v(topn) at=$&read
  meas tran gate_p find v(gp) at=$&before
  meas tran gate_n find v(gn) at=$&before
  meas tran pin_p find v(vinp) at=$&before
  meas tran pin_n find v(vinn) at=$&before
  if top_p lt -5 or top_n lt -5 or gate_p lt -5 or gate_n lt -5 or pin_p lt -5 or pin_n lt -5
    echo "model_array: sample $&i was not read"
    quit 1
  end
  let residue = top_n - top_p
  let x = xs[i]
  let code = codes[i]
  echo "sample $&x $&code $&residue" >> array.txt
  echo "boost $&pin_p $&gate_p" >> array.txt
  echo "boost $&pin_n $&gate_n" >> array.txt
  let boost_x[2 * i] = pin_p
  let boost_v[2 * i] = gate_p - pin_p
  let boost_x[2 * i + 1] = pin_n
  let boost_v[2 * i + 1] = gate_n - pin_n
  let i = i + 1
end

* boost against the input, a straight line through both sides' samples
let mean_x = mean(boost_x)
let mean_v = mean(boost_v)
let slope = mean((boost_x - mean_x) * (boost_v - mean_v)) / mean((boost_x - mean_x) * (boost_x - mean_x))

* tau of the MSB switch copy over 0 to 1.2 V, from the phase at 100 MHz
* The copy does not depend on the clock, so hold CLK low for the small-signal runs: with CLK high the clock
* generator's refresh oscillator has no rest state, and each operating point fell back to a transient one.
alter vclk dc = 0
let x = 0
while x le 1.2001
  let boost = mean_v + slope * (x - mean_x)
  alter vfx dc = $&x
  alter vfb dc = $&boost
  ac lin 1 100meg 100meg
  let ratio = v(fd) / v(fx)
  let tau = -imag(ratio) / real(ratio) / (2 * pi * 100e6)
  set tau_value = "$&tau"
  setplot tran1
  echo "tau $&x $tau_value" >> array.txt
  let x = x + 0.1
end

* one unit's capacitance at 1 MHz
ac lin 1 1meg 1meg
let unit = abs(imag(i(vux))) / (2 * pi * 1e6)
echo "unit $&unit" >> array.txt
echo "end" >> array.txt

rusage totalcputime
.endc

.end
