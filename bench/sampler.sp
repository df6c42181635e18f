* kei-split sampler tracking a near-Nyquist sine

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

* input sine: -0.5 dBFS, 6/13 of the clock rate, starting in the hold phase before the third hold edge
.param amplitude = 0.5664
.param frequency = {6e6 / 13}
.param start = 2.1u
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam start = {start}

* half supply and the LSB, for the measurements
VHALF HALFVDD 0 {vdd / 2}
VLSB LSBREF 0 {2 * vref / 1024}

* supplies through their source impedances
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VREFS REFS 0 {vref}
RREFS REFS VREF 20

* the sampler's ground as a named node, for the voltages across its devices
VGND VSS 0 0

* clock: holding from the operating point, tracking from 0.5 us, hold edges at every whole microsecond
VCLK CLKS 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK CLKS CLK 50

* inputs through 100 ohm a side: +12 and -12 LSB held at the first two edges for the gain, then the sine
.param level = 12
.csparam level = {level}
VLEVP LEVP 0 pwl(0 {0.6 + level * vref / 1024} 1.1u {0.6 + level * vref / 1024} 1.11u {0.6 - level * vref / 1024}
+ 2.1u {0.6 - level * vref / 1024} 2.11u 0.6)
VSINP INPS LEVP sin(0 {amplitude} {frequency} {start})
RINP INPS VINP 100
VLEVN LEVN 0 pwl(0 {0.6 - level * vref / 1024} 1.1u {0.6 - level * vref / 1024} 1.11u {0.6 + level * vref / 1024}
+ 2.1u {0.6 + level * vref / 1024} 2.11u 0.6)
VSINN LEVN INNS sin(0 {amplitude} {frequency} {start})
RINN INNS VINN 100

* Hold bits 9 to 5 at the multiple of 32 codes nearest each sample, so that the residue on the top plates
* stays within 16 LSB. At the MSB trial code alone the residue reaches 480 LSB, and the preamplifier's
* input capacitance, which changes with the residue, would be read as sampler error. The bits change
* while tracking, when the drivers are off. Codes: 512 512 768 160 928 64 992 32 960 128 800 320 608 544 384.
* The operating point already holds 512, because the bottom plates float at the first clock rise and follow
* the top plates as they are reset to VCM.
VT9 T9 0 pwl(0 {vdd} 3.7u {vdd} 3.701u 0 4.7u 0 4.701u {vdd} 5.7u {vdd} 5.701u 0 6.7u 0
+ 6.701u {vdd} 7.7u {vdd} 7.701u 0 8.7u 0 8.701u {vdd} 9.7u {vdd} 9.701u 0 10.7u 0 10.701u {vdd} 11.7u {vdd}
+ 11.701u 0 12.7u 0 12.701u {vdd} 14.7u {vdd} 14.701u 0)
VT8 T8 0 pwl(0 0 2.7u 0 2.701u {vdd} 3.7u {vdd} 3.701u 0 4.7u 0 4.701u {vdd} 5.7u {vdd} 5.701u 0 6.7u 0
+ 6.701u {vdd} 7.7u {vdd} 7.701u 0 8.7u 0 8.701u {vdd} 9.7u {vdd} 9.701u 0 10.7u 0 10.701u {vdd} 12.7u {vdd}
+ 12.701u 0 14.7u 0 14.701u {vdd})
VT7 T7 0 pwl(0 0 3.7u 0 3.701u {vdd} 5.7u {vdd} 5.701u 0 6.7u 0 6.701u {vdd} 7.7u {vdd} 7.701u 0 8.7u 0
+ 8.701u {vdd} 10.7u {vdd} 10.701u 0 14.7u 0 14.701u {vdd})
VT6 T6 0 pwl(0 0 5.7u 0 5.701u {vdd} 7.7u {vdd} 7.701u 0 8.7u 0 8.701u {vdd} 9.7u {vdd} 9.701u 0 11.7u 0
+ 11.701u {vdd} 13.7u {vdd} 13.701u 0)
VT5 T5 0 pwl(0 0 3.7u 0 3.701u {vdd} 5.7u {vdd} 5.701u 0 6.7u 0 6.701u {vdd} 8.7u {vdd} 8.701u 0 10.7u 0
+ 10.701u {vdd} 11.7u {vdd} 11.701u 0 12.7u 0 12.701u {vdd} 14.7u {vdd} 14.701u 0)
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0

* start the floating top plates at VCM, where a finished conversion leaves them
.ic v(topp)={0.75 * vref} v(topn)={0.75 * vref}

* the latch stays reset, so no timer runs
VDONE DONE 0 {vdd}

Xbias VDD 0 NBIAS bias
Xrefs VREF VCM 0 refs
Xclkgen VDD 0 VREF CLK READY DONE CLKB TRACK TOPSW TOPSWB INSW INSWB EN CLKL clkgen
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
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch

* logic inputs that the loop would load
CLDOUT DOUT 0 5f
CLREADY READY 0 5f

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

* Gear integration, because the trapezoidal rule rings on the fast phase edges at this step and shows
* excursions beyond the rails that are not in the circuit.
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(lsbref) v(topp) v(topn) v(topsw) v(en) v(t9) v(t8) v(t7) v(t6) v(t5)
+ v(gn) v(gp) v(insw) v(inswb) v(vdd) v(vinn) v(vinp) v(vss)
+ v(xdac.bn5) v(xdac.bn6) v(xdac.bn7) v(xdac.bn8) v(xdac.bn9) v(xdac.bp5) v(xdac.bp6) v(xdac.bp7)
+ v(xdac.bp8) v(xdac.bp9) v(xdac.bsn) v(xdac.bsp) v(xsampler.basen) v(xsampler.basep)
+ v(xsampler.boostn) v(xsampler.boostp) v(xsampler.holdearly) v(xsampler.holdlate) v(xsampler.holdslow)
+ v(xsampler.linkn) v(xsampler.linkp) v(xsampler.sinkmn) v(xsampler.sinkmp) v(xsampler.sinkn)
+ v(xsampler.sinkp) v(xsampler.tiep) v(xsampler.tien) v(xsampler.tracklate) v(fx) v(fd)
+ v(topg) v(topswb) v(vcm) v(vref) v(xsampler.tracklatet) v(xsampler.trackupt) v(xsampler.holdlatet)
+ v(xsampler.sinkmt) v(xsampler.sinkt) v(xsampler.boostt) v(xsampler.baset) v(xsampler.tiet) v(xsampler.linkt)
tran $&step 15.13u
rusage totalcputime
let half = v(halfvdd)[0]
let lsb = v(lsbref)[0]
let edges = 15

* read each held sample against its code, and the boost at the end of its tracking phase
echo "# sampler held samples" > samples.txt
echo "lsb_v $&lsb" >> samples.txt
echo "frequency_hz $&frequency" >> samples.txt
echo "amplitude_v $&amplitude" >> samples.txt
let boost_x = vector(2 * edges)
let boost_v = vector(2 * edges)
let drift_max = 0
let k = 1
while k le edges
  let hold = k * 1u
  let code = 0
  let bit = 5
  while bit le 9
    let bit_level = -1
    meas tran bit_level find v(t$&bit) at=$&hold
    if bit_level lt 0
      echo "bit $&bit was not read at the hold edge $&k"
      quit 1
    end
    let code = code + (bit_level gt half) * 2^bit
    let bit = bit + 1
  end
  let dac = (code - 512) * lsb
  let early = hold + 80n
  let late = hold + 120n
  let plus_early = -10
  let minus_early = -10
  let plus_late = -10
  let minus_late = -10
  meas tran plus_early find v(topp) at=$&early
  meas tran minus_early find v(topn) at=$&early
  meas tran plus_late find v(topp) at=$&late
  meas tran minus_late find v(topn) at=$&late
  if plus_early lt -5 or minus_early lt -5 or plus_late lt -5 or minus_late lt -5
    echo "the top plates were not read after the hold edge $&k"
    quit 1
  end
  let held = plus_early - minus_early
  let drift_max = max(drift_max, abs(plus_late - minus_late - held))
  if k le 2
    let vin = (3 - 2 * k) * level * lsb
    echo "dc $&vin $&dac $&held" >> samples.txt
  else
    let since = hold - start
    echo "sine $&since $&dac $&held" >> samples.txt
  end
  let before = hold - 3n
  let gate_p = -10
  let gate_n = -10
  let input_p = -10
  let input_n = -10
  meas tran gate_p find v(gp) at=$&before
  meas tran gate_n find v(gn) at=$&before
  meas tran input_p find v(vinp) at=$&before
  meas tran input_n find v(vinn) at=$&before
  if gate_p lt -5 or gate_n lt -5 or input_p lt -5 or input_n lt -5
    echo "the gates were not read before the hold edge $&k"
    quit 1
  end
  let boost_x[2 * k - 2] = input_p
  let boost_v[2 * k - 2] = gate_p - input_p
  let boost_x[2 * k - 1] = input_n
  let boost_v[2 * k - 1] = gate_n - input_n
  let k = k + 1
end
echo "end" >> samples.txt
let drift_mv = drift_max * 1000
echo "held_drift_mv = $&drift_mv"

* phase order at every edge: top plates open before the input phase falls, the top-plate gate is down to
* VCM before either input gate has fallen 0.1 V, the gates are off (below 0.2 V) before EN rises, and EN
* falls before the input phase rises again
let top_to_input = 1
let top_open_lead = 1
let gate_to_enable = 1
let enable_to_input = 1
let k = 1
while k le edges
  let from = k * 1u - 10n
  let t_top = -1
  let t_input = -1
  let t_gate_p = -1
  let t_gate_n = -1
  let t_enable = -1
  meas tran t_top when v(topsw)=$&half fall=1 td=$&from
  let t_topg = -1
  let level_p = -10
  let level_n = -10
  let before = k * 1u - 3n
  meas tran t_topg when v(topg)=v(vcm) fall=1 td=$&from
  meas tran level_p find v(gp) at=$&before
  meas tran level_n find v(gn) at=$&before
  if t_topg lt 0 or level_p lt -5 or level_n lt -5
    echo "the top-plate gate was not read at the hold edge $&k"
    quit 1
  end
  let level_p = level_p - 0.1
  let level_n = level_n - 0.1
  let t_fall_p = -1
  let t_fall_n = -1
  meas tran t_fall_p when v(gp)=$&level_p fall=1 td=$&from
  meas tran t_fall_n when v(gn)=$&level_n fall=1 td=$&from
  if t_fall_p lt 0 or t_fall_n lt 0
    echo "the input gates were not seen falling at the hold edge $&k"
    quit 1
  end
  let top_open_lead = min(top_open_lead, min(t_fall_p, t_fall_n) - t_topg)
  meas tran t_input when v(insw)=$&half fall=1 td=$&from
  meas tran t_gate_p when v(gp)=0.2 fall=1 td=$&from
  meas tran t_gate_n when v(gn)=0.2 fall=1 td=$&from
  meas tran t_enable when v(en)=$&half rise=1 td=$&from
  if t_top lt 0 or t_input lt 0 or t_gate_p lt 0 or t_gate_n lt 0 or t_enable lt 0
    echo "a phase did not switch at the hold edge $&k"
    quit 1
  end
  let top_to_input = min(top_to_input, t_input - t_top)
  let gate_to_enable = min(gate_to_enable, t_enable - max(t_gate_p, t_gate_n))
  let from = k * 1u - 510n
  let t_disable = -1
  let t_input = -1
  meas tran t_disable when v(en)=$&half fall=1 td=$&from
  meas tran t_input when v(insw)=$&half rise=1 td=$&from
  if t_disable lt 0 or t_input lt 0
    echo "a phase did not switch at the clock rise before the hold edge $&k"
    quit 1
  end
  let enable_to_input = min(enable_to_input, t_input - t_disable)
  let k = k + 1
end
let top_to_input_ns = top_to_input * 1e9
let gate_to_enable_ns = gate_to_enable * 1e9
let enable_to_input_ns = enable_to_input * 1e9
echo "top_to_input_ns = $&top_to_input_ns"
let top_open_lead_ns = top_open_lead * 1e9
echo "top_open_lead_ns = $&top_open_lead_ns"
echo "gate_to_enable_ns = $&gate_to_enable_ns"
echo "enable_to_input_ns = $&enable_to_input_ns"

* largest voltage across any sampler device, input switch and top-plate switch over the whole run
set names = ( d1n d1p d2n d2p d3n d3p snap snbp spap spbp shp chp gwp gsp fop lkp lnp lfp ip9 ip8 ip7 ip6 ip5
+ ips snan snbn span spbn shn chn gwn gsn fon lkn lnn lfn in9 in8 in7 in6 in5 ins ftp fsp ftn fsn
+ d2nt d2pt d3nt d3pt snat snbt spat spbt sht cht gst ftt fst lkt lnt lft mtp mtn )
set drains = ( xsampler.holdearly xsampler.holdearly xsampler.tracklate xsampler.tracklate xsampler.holdlate
+ xsampler.holdlate xsampler.sinkmp xsampler.sinkp xsampler.sinkp xsampler.sinkp gp
+ xsampler.boostp xsampler.basep xsampler.basep vinp gp xsampler.linkp xsampler.linkp vinp vinp
+ vinp vinp vinp vinp xsampler.sinkmn xsampler.sinkn xsampler.sinkn xsampler.sinkn gn
+ xsampler.boostn xsampler.basen xsampler.basen vinn gn xsampler.linkn xsampler.linkn vinn vinn
+ vinn vinn vinn vinn vinp xsampler.tiep vinn xsampler.tien
+ xsampler.tracklatet xsampler.trackupt xsampler.holdlatet xsampler.holdlatet xsampler.sinkmt
+ xsampler.sinkt xsampler.sinkt xsampler.sinkt topg xsampler.boostt xsampler.baset vcm
+ xsampler.tiet topg xsampler.linkt xsampler.linkt topp topn )
set gates = ( insw insw xsampler.holdslow xsampler.holdslow xsampler.tracklate xsampler.tracklate inswb
+ xsampler.holdlate inswb xsampler.holdlate vdd gp xsampler.holdearly xsampler.holdlate gp
+ xsampler.linkp insw gp gp gp gp gp gp gp inswb xsampler.holdlate inswb xsampler.holdlate vdd gn
+ xsampler.holdearly xsampler.holdlate gn xsampler.linkn insw gn gn gn gn gn gn gn gp insw gn insw
+ topswb topswb xsampler.tracklatet xsampler.tracklatet topswb xsampler.holdlatet
+ topswb xsampler.holdlatet vdd topg xsampler.holdlatet topg xsampler.tracklatet xsampler.linkt topsw topg
+ topg topg )
set sources = ( vss vdd vss vdd vss vdd vss xsampler.sinkmp vdd vdd xsampler.sinkp vdd vss vss xsampler.basep
+ xsampler.boostp xsampler.basep xsampler.boostp xdac.bp9 xdac.bp8 xdac.bp7 xdac.bp6 xdac.bp5
+ xdac.bsp vss xsampler.sinkmn vdd vdd xsampler.sinkn vdd vss vss xsampler.basen xsampler.boostn
+ xsampler.basen xsampler.boostn xdac.bn9 xdac.bn8 xdac.bn7 xdac.bn6 xdac.bn5 xdac.bsn xsampler.tiep
+ xsampler.basep xsampler.tien xsampler.basen
+ vss vdd vss vdd vss xsampler.sinkmt vdd vdd xsampler.sinkt vdd vss xsampler.tiet
+ xsampler.baset xsampler.boostt xsampler.baset xsampler.boostt vcm vcm )
let worst = 0
let i = 1
while i le 64
  set d = $drains[$&i]
  set g = $gates[$&i]
  set s = $sources[$&i]
  let across = max(vecmax(abs(v($g) - v($s))), max(vecmax(abs(v($g) - v($d))), vecmax(abs(v($d) - v($s)))))
  if across gt worst
    let worst = across
    set worst_name = $names[$&i]
  end
  let i = i + 1
end
echo "highest across device $worst_name"
echo "device_v_max = $&worst"

* VCM at each hold edge against 3/4 VREF, from the third edge on, after the divider has settled
let vcm_error = 0
let k = 3
while k le edges
  let at = k * 1u
  let v_cm = -10
  let v_ref = -10
  meas tran v_cm find v(vcm) at=$&at
  meas tran v_ref find v(vref) at=$&at
  if v_cm lt -5 or v_ref lt -5
    echo "VCM was not read at the hold edge $&k"
    quit 1
  end
  let vcm_error = max(vcm_error, abs(v_cm - 0.75 * v_ref))
  let k = k + 1
end
let vcm_error_mv = vcm_error * 1000
echo "vcm_error_mv = $&vcm_error_mv"

* boost against the input, a straight line through both sides' samples
let mean_x = mean(boost_x)
let mean_v = mean(boost_v)
let slope = mean((boost_x - mean_x) * (boost_v - mean_v)) / mean((boost_x - mean_x) * (boost_x - mean_x))
let boost_min = vecmin(boost_v)
if boost_min lt 0.5 * v(halfvdd)[0]
  echo "the gates were not lifted above the inputs"
  quit 1
end
echo "boost_min_v = $&boost_min"
echo "boost_slope = $&slope"

* tau of the MSB switch copy over 0 to 1.2 V, from the phase at 100 MHz
let tau_min = 1
let tau_max = 0
let x = 0
while x le 1.2001
  let boost = mean_v + slope * (x - mean_x)
  alter vfx dc = $&x
  alter vfb dc = $&boost
  ac lin 1 100meg 100meg
  let ratio = v(fd) / v(fx)
  let tau = -imag(ratio) / real(ratio) / (2 * pi * 100e6)
  if tau le 0 or tau gt 1e-9
    echo "tau of the switch copy at $&x V is out of range"
    quit 1
  end
  set tau_value = "$&tau"
  setplot tran1
  let tau_min = min(tau_min, $tau_value)
  let tau_max = max(tau_max, $tau_value)
  let x = x + 0.1
end
let tau_max_ns = tau_max * 1e9
let tau_spread_ns = (tau_max - tau_min) * 1e9
echo "tau_max_ns = $&tau_max_ns"
echo "tau_spread_ns = $&tau_spread_ns"

* record the run time for the CI log
rusage totalcputime
.endc

.end
