* kei-split comparator driven as in the converter

.include ../ip/bias.sp
.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/sampler.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* simulator step
.param step = 0.4n
.csparam step = {step}

* levels for the measurements
VHALF HALFVDD 0 {vdd / 2}
VLSB LSBREF 0 {2 * vref / 1024}

* supplies through their source impedances, the logic on its own pin
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VSUPD SUPD 0 {vdd}
RSUPD SUPD VDDD 1
VREFS REFS 0 {vref}
RREFS REFS VREF 20

* clock: tracking from the operating point, a hold edge every 300 ns from 100 ns
* Each low phase holds two decisions and then over 100 ns with the latch in reset, long enough for the
* preamplifier and the plates to settle for the reference reading.
VCLK CLKS 0 pulse({vdd} 0 100n 1n 1n 199n 300n)
RCLK CLKS CLK 50

Xbias VDD 0 NBIAS bias
Xrefs VREF VCM 0 refs
Xclkgen VDD 0 VREF CLK READY DONE CLKB TRACK TOPSW TOPSWB INSW INSWB EN CLKL clkgen

* The operating point is taken with CLK high, where the clock generator's refresh ramp has no rest state;
* hold it empty there, as at the start of a tracking phase.
.ic v(xclkgen.ramp)=0

* top-plate gate from the sampler's driver on VCM; the input sides run at the common mode and carry
* the gates of the input switches, about 41 fF a side
VINCM INCM 0 0.6
Xsampler VDD 0 INSW INSWB INCM INCM GP GN TOPSW TOPSWB VCM TOPG sampler
CGP GP 0 41f
CGN GN 0 41f

Xpreamp VDD 0 TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch

* Main top plates as the array builds them: 16, 8, 4, 2 and 1 units, the sampling unit and the bridge to
* 32 units of LSB array with its 36.8 fF, 1.14 pF a side besides the preamplifier. The top-plate switches
* and the LSB reset are the array's own devices, on the clock generator's phases and the sampler's top-plate gate.
XCP9_0 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_1 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_2 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_3 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_4 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_5 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_6 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_7 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_8 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_9 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_10 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_11 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_12 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_13 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_14 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9_15 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_0 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_1 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_2 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_3 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_4 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_5 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_6 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8_7 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP7_0 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP7_1 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP7_2 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP7_3 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP6_0 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP6_1 TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCPS TOPP BPR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBP LP TOPP sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
XCLP_0 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_1 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_2 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_3 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_4 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_5 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_6 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_7 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_8 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_9 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_10 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_11 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_12 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_13 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_14 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_15 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_16 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_17 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_18 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_19 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_20 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_21 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_22 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_23 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_24 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_25 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_26 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_27 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_28 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_29 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_30 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLP_31 LP BPL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CWLP LP 0 36.8f
XMTP TOPP TOPG VCM 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLP LP TOPSW 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XCN9_0 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_1 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_2 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_3 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_4 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_5 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_6 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_7 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_8 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_9 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_10 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_11 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_12 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_13 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_14 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9_15 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_0 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_1 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_2 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_3 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_4 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_5 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_6 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8_7 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN7_0 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN7_1 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN7_2 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN7_3 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN6_0 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN6_1 TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCNS TOPN BNR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN5 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBN LN TOPN sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
XCLN_0 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_1 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_2 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_3 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_4 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_5 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_6 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_7 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_8 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_9 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_10 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_11 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_12 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_13 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_14 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_15 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_16 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_17 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_18 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_19 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_20 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_21 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_22 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_23 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_24 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_25 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_26 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_27 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_28 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_29 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_30 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCLN_31 LN BNL sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CWLN LN 0 36.8f
XMTN TOPN TOPG VCM 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPLN LN TOPSWB VREF VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Sequence, two decisions a conversion: a full-scale first decision, then the bit-9 units return to their
* sampled level and the one-unit group alone leaves a quarter LSB. Signs of (full scale, quarter LSB):
* (+,+) (+,-) (-,+) (-,-) (-,-) (-,+) (+,-) (+,+). A plus decision has TOPN above TOPP.
.param quarter = {0.25 * 2 * vref / 1024}
.param ratio = 43.8
.param fine = {quarter / 2 * ratio}
.csparam quarter = {quarter}

* sampled and trial levels of the bit-9 units, set while tracking
VS9P S9P 0 pwl(0 1.15 305n 1.15 306n 1.15 605n 1.15 606n 0.05 905n 0.05 906n 0.05 1205n 0.05 1206n 0.05
+ 1505n 0.05 1506n 0.05 1805n 0.05 1806n 1.15 2105n 1.15 2106n 1.15)
VT9P T9P 0 pwl(0 0 305n 0 306n 0 605n 0 606n {vref} 905n {vref} 906n {vref} 1205n {vref} 1206n {vref}
+ 1505n {vref} 1506n {vref} 1805n {vref} 1806n 0 2105n 0 2106n 0)
VS9N S9N 0 pwl(0 0.05 305n 0.05 306n 0.05 605n 0.05 606n 1.15 905n 1.15 906n 1.15 1205n 1.15 1206n 1.15
+ 1505n 1.15 1506n 1.15 1805n 1.15 1806n 0.05 2105n 0.05 2106n 0.05)
VT9N T9N 0 pwl(0 {vref} 305n {vref} 306n {vref} 605n {vref} 606n 0 905n 0 906n 0 1205n 0 1206n 0 1505n 0
+ 1506n 0 1805n 0 1806n {vref} 2105n {vref} 2106n {vref})

* trial offsets of the one-unit group from 0.6 V
VT5P T5P 0 pwl(0 {-fine} 305n {-fine} 306n {fine} 605n {fine} 606n {-fine} 905n {-fine} 906n {fine} 1250n
+ {fine} 1206n {fine} 1505n {fine} 1506n {-fine} 1805n {-fine} 1806n {fine} 2105n {fine} 2106n {-fine})

* Drive the bottom plates through switch resistances: trial levels while EN is high, the bit-9 units back
* to their sampled level about 3 ns after the first READY, as the loop's trial code follows READY.
BDP9 DP9 0 v = v(s9p) + max(0, min(1, v(en) / {vdd})) * (1 - v(first)) * (v(t9p) - v(s9p))
BDN9 DN9 0 v = v(s9n) + max(0, min(1, v(en) / {vdd})) * (1 - v(first)) * (v(t9n) - v(s9n))
BDP5 DP5 0 v = 0.6 + max(0, min(1, v(en) / {vdd})) * v(t5p)
BDN5 DN5 0 v = 0.6 - max(0, min(1, v(en) / {vdd})) * v(t5p)
RSP9 DP9 BP9 600
RSN9 DN9 BN9 600
RSP5 DP5 BP5 10k
RSN5 DN5 BN5 10k
VREST REST 0 0.6
RSPR REST BPR 640
RSNR REST BNR 640
RSPL 0 BPL 300
RSNL VREF BNL 300

* loop stand-in: count two READY edges after the hold edge, cleared by TRACK
asense [READY TRACK] [ready_d track_d] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.513n fall_delay=0.513n
apull one pull
.model pull d_pullup
afirst one ready_d null track_d first_d null counter
asecond first_d ready_d null track_d second_d null counter
.model counter d_dff clk_delay=2.13n reset_delay=2.13n
astep [first_d second_d] [first done_a] step
.model step dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.307n t_fall=0.307n
adone [second_d] [done_b] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.307n t_fall=0.307n
RFIRST done_a 0 1meg
XDONE done_b 0 0 VDDD VDDD DONE sky130_fd_sc_hd__buf_2

* logic inputs on DOUT and READY: the D pin of a code flip-flop and a NAND input on DOUT, and the delay
* cell that the flow puts ahead of the READY tree, clocking that flip-flop
XRDLY READY 0 0 VDDD VDDD READYD sky130_fd_sc_hd__clkdlybuf4s50_2
XCODE READYD DOUT VDDD 0 0 VDDD VDDD CODE sky130_fd_sc_hd__dfrtp_1
XGATE DOUT VDDD 0 0 VDDD VDDD GATE sky130_fd_sc_hd__nand2_1

* drivers' gates on EN
CLEN EN 0 30f

* Integrate with Gear, because the trapezoidal rule rings on the floating top plates. Tighten reltol too,
* because at its default of 1e-3 the quarter-LSB residue on the plates moved by 0.1 mV with the step.
.options klu method=gear reltol=1e-4

.control
set num_threads=1
save v(halfvdd) v(lsbref) v(clk) v(clkl) v(ready) v(dout) v(outp) v(outn) v(topp) v(topn)
tran $&step 2.4u 0 $&step
rusage totalcputime
let out_diff = v(outp) - v(outn)
let in_diff = v(topn) - v(topp)

let half = v(halfvdd)[0]
let low = 0.1 * 2 * half
let lsb = v(lsbref)[0]
let conversions = 8
let big = vector(8)
let big[0] = 1
let big[1] = 1
let big[2] = 0
let big[3] = 0
let big[4] = 0
let big[5] = 0
let big[6] = 1
let big[7] = 1
let small = vector(8)
let small[0] = 1
let small[1] = 0
let small[2] = 1
let small[3] = 0
let small[4] = 0
let small[5] = 1
let small[6] = 0
let small[7] = 1
let wrong = 0
let missing = 0
let at_clock = vector(8)
let settled_out = vector(8)
let settled_in = vector(8)
let period_min = 1
let reset_min = 1

* read each decision at READY, and the preamplifier's output at the second latch clock and settled
let k = 0
while k lt conversions
  let hold = 100n + k * 300n
  let n = 1
  while n le 2
    let tready = -1
    meas tran tready when v(ready)=$&half rise=$&n td=$&hold
    let clocked = -1
    meas tran clocked when v(clkl)=$&half rise=$&n td=$&hold
    if (tready lt hold) | (clocked lt hold) | (tready lt clocked) | (tready gt hold + 150n)
      let missing = missing + 1
    else
      let bit = -1
      meas tran bit find v(dout) at=$&tready
      let got = bit gt half
      if n eq 1
        let want = big[k]
        let first_ready = tready
        let first_clock = clocked
      else
        let want = small[k]
        let second_clock = clocked
        let period_min = min(period_min, tready - first_ready)
      end
      if (bit lt -0.5) | (abs(got - want) gt 0.5)
        let wrong = wrong + 1
      end
    end
    let n = n + 1
  end

  let start = -1
  meas tran start when v(clkl)=$&low rise=2 td=$&hold
  let released = -1
  meas tran released when v(clkl)=$&half fall=1 td=$&hold
  let second_clock = -1
  meas tran second_clock when v(clkl)=$&half rise=2 td=$&hold
  let before = -10
  meas tran before find out_diff at=$&start
  let late = hold + 190n
  let out_late = -10
  let in_late = -10
  meas tran out_late find out_diff at=$&late
  meas tran in_late find in_diff at=$&late
  if (start lt hold) | (released lt hold) | (second_clock lt hold) | (before lt -5) | (out_late lt -5) | (in_late lt -5)
    let missing = missing + 1
  else
    let at_clock[k] = before
    let settled_out[k] = out_late
    let settled_in[k] = in_late
    let reset_min = min(reset_min, second_clock - released)
  end
  let k = k + 1
end

* Gain from the settled readings, plus quarter LSB against minus, so the preamplifier's offset cancels;
* the kick is the output at the second latch clock's 10 % point less the settled output, over that gain.
if missing eq 0
  let plus_out = 0
  let plus_in = 0
  let minus_out = 0
  let minus_in = 0
  let in_min = 1
  let in_max = 0
  let k = 0
  while k lt conversions
    if small[k] gt 0.5
      let plus_out = plus_out + settled_out[k] / 4
      let plus_in = plus_in + settled_in[k] / 4
    else
      let minus_out = minus_out + settled_out[k] / 4
      let minus_in = minus_in + settled_in[k] / 4
    end
    let in_min = min(in_min, abs(settled_in[k]))
    let in_max = max(in_max, abs(settled_in[k]))
    let k = k + 1
  end
  let gain = (plus_out - minus_out) / (plus_in - minus_in)
  let kick = 0
  let k = 0
  while k lt conversions
    let kick = max(kick, abs(at_clock[k] - settled_out[k]) / gain / lsb)
    let k = k + 1
  end
  let input_min_mv = in_min * 1e3
  let input_max_mv = in_max * 1e3
  let period_ns = period_min * 1e9
  let reset_ns = reset_min * 1e9
  echo "missing_decisions = 0"
  echo "wrong_decisions = $&wrong"
  echo "kick_lsb = $&kick"
  echo "preamp_gain = $&gain"
  echo "small_input_min_mv = $&input_min_mv"
  echo "small_input_max_mv = $&input_max_mv"
  echo "ready_period_ns = $&period_ns"
  echo "reset_ns = $&reset_ns"
else
  echo "missing_decisions = $&missing"
  echo "the comparator did not decide twice in every conversion, so no figure is printed"
end
.endc

.end
