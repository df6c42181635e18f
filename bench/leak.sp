* kei-split leak of the top plates and LSB nodes while converting

.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/sampler.sp
.include ../ip/split_dac.sp

* simulator step
.param step = 1n
.csparam step = {step}

* half supply, for the measurements
VHALF HALFVDD 0 {vdd / 2}

* supplies through their source impedances
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VREFS REFS 0 {vref}
RREFS REFS VREF 20
VGND VSS 0 0

* clock: holding from the operating point, one tracking phase from 0.5 us, hold edge at 1 us
VCLK CLKS 0 pulse(0 {vdd} 0.5u 1n 1n 499n 10u)
RCLK CLKS CLK 50

* inputs at the common mode, code 512 on the drivers, latch clock held off
VINPS INPS 0 0.6
RINP INPS VINP 100
VINNS INNS 0 0.6
RINN INNS VINN 100
VT9 T9 0 {vdd}
VT8 T8 0 0
VT7 T7 0 0
VT6 T6 0 0
VT5 T5 0 0
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VDONE DONE 0 {vdd}
VREADY READY 0 0

* Force each plate and LSB node through an ammeter. While tracking a top plate sits 5 mV off VCM (above on
* the P side, below on the N side), so the current reads the switch's on-resistance without moving VCM.
* From 60 ns after the hold edge the top plates step through their targets, from 80 ns the LSB nodes, each
* target held for 400 ns. The clock stays low meanwhile, which leaves every switch as a conversion does.
VWT WT 0 pwl(0 1 1060n 1 1070n 0)
VWL WL 0 pwl(0 1 1080n 1 1090n 0)

* targets: top plates over 0.3 to 1.5 V, LSB nodes over -0.1 to 1.27 V, the N side in the opposite order
VTGTP TGTP 0 pwl(0n 0.3 1460n 0.3 1470n 0.5 1860n 0.5 1870n 0.7 2260n 0.7
+ 2270n 0.9 2660n 0.9 2670n 1.1 3060n 1.1 3070n 1.3 3460n 1.3
+ 3470n 1.5)
VTGTN TGTN 0 pwl(0n 1.5 1460n 1.5 1470n 1.3 1860n 1.3 1870n 1.1 2260n 1.1
+ 2270n 0.9 2660n 0.9 2670n 0.7 3060n 0.7 3070n 0.5 3460n 0.5
+ 3470n 0.3)
VTGLP TGLP 0 pwl(0n -0.1 1480n -0.1 1490n 0.128 1880n 0.128 1890n 0.357 2280n 0.357
+ 2290n 0.585 2680n 0.585 2690n 0.813 3080n 0.813 3090n 1.042 3480n 1.042
+ 3490n 1.27)
VTGLN TGLN 0 pwl(0n 1.27 1480n 1.27 1490n 1.042 1880n 1.042 1890n 0.813 2280n 0.813
+ 2290n 0.585 2680n 0.585 2690n 0.357 3080n 0.357 3090n 0.128 3480n 0.128
+ 3490n -0.1)

BFTP FTP 0 V = v(wt) * (v(vcm) + 0.005) + (1 - v(wt)) * v(tgtp)
VMTP FTP TOPP 0
BFTN FTN 0 V = v(wt) * (v(vcm) - 0.005) + (1 - v(wt)) * v(tgtn)
VMTN FTN TOPN 0
BFLP FLP 0 V = (1 - v(wl)) * v(tglp)
VMLP FLP XDAC.LP 0
BFLN FLN 0 V = v(wl) * v(vref) + (1 - v(wl)) * v(tgln)
VMLN FLN XDAC.LN 0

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

* preamplifier input gate on each top plate
CGP TOPP 0 60f
CGN TOPN 0 60f

* Gear integration, because the boost and base nodes of the sampler float
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(topp) v(topn) v(vcm) v(topg) i(vmtp) i(vmtn) i(vmlp) i(vmln)
tran $&step 3.9u
rusage totalcputime

* mean current over 300 ns at each target, from 10 ns after the last node reached it
let top_leak = 0
let lsb_leak = 0
echo "# target, TOPP and TOPN, then the currents from TOPP, TOPN, LP and LN in nA" > leak.txt
let k = 1
while k le 7
  let from = 1u + 100n + (k - 1) * 400n
  let to = from + 300n
  let q_tp = 1
  let q_tn = 1
  let q_lp = 1
  let q_ln = 1
  meas tran q_tp integ i(vmtp) from=$&from to=$&to
  meas tran q_tn integ i(vmtn) from=$&from to=$&to
  meas tran q_lp integ i(vmlp) from=$&from to=$&to
  meas tran q_ln integ i(vmln) from=$&from to=$&to
  if q_tp eq 1 or q_tn eq 1 or q_lp eq 1 or q_ln eq 1
    echo "a leak was not measured at target $&k"
    quit 1
  end
  let i_tp = q_tp / 300n * 1e9
  let i_tn = q_tn / 300n * 1e9
  let i_lp = q_lp / 300n * 1e9
  let i_ln = q_ln / 300n * 1e9
  let top_leak = max(top_leak, max(abs(i_tp), abs(i_tn)))
  let lsb_leak = max(lsb_leak, max(abs(i_lp), abs(i_ln)))
  let mid = from + 150n
  let v_tp = -10
  let v_tn = -10
  meas tran v_tp find v(topp) at=$&mid
  meas tran v_tn find v(topn) at=$&mid
  echo "$&k $&v_tp $&v_tn $&i_tp $&i_tn $&i_lp $&i_ln" >> leak.txt
  let k = k + 1
end
echo "top_leak_na = $&top_leak"
echo "lsb_leak_na = $&lsb_leak"

* on-resistance of each top-plate switch at the end of tracking
let at = 1u - 5n
let v_p = -10
let v_n = -10
let v_cm = -10
let v_g = -10
let i_p = 0
let i_n = 0
meas tran v_p find v(topp) at=$&at
meas tran v_n find v(topn) at=$&at
meas tran v_cm find v(vcm) at=$&at
meas tran v_g find v(topg) at=$&at
meas tran i_p find i(vmtp) at=$&at
meas tran i_n find i(vmtn) at=$&at
if v_p lt -5 or v_n lt -5 or v_cm lt -5 or v_g lt -5 or i_p le 0 or i_n ge 0
  echo "the switches were not read at the end of tracking"
  quit 1
end
let ron = max((v_p - v_cm) / i_p, (v_n - v_cm) / i_n)
let boost = v_g - v_cm

* plate capacitance from the charge of the first step to its target
let q_p = 1
let q_n = 1
meas tran q_p integ i(vmtp) from=1055n to=1085n
meas tran q_n integ i(vmtn) from=1055n to=1085n
let v_p0 = -10
let v_p1 = -10
let v_n0 = -10
let v_n1 = -10
meas tran v_p0 find v(topp) at=1055n
meas tran v_p1 find v(topp) at=1085n
meas tran v_n0 find v(topn) at=1055n
meas tran v_n1 find v(topn) at=1085n
if q_p eq 1 or q_n eq 1 or v_p0 lt -5 or v_p1 lt -5 or v_n0 lt -5 or v_n1 lt -5
  echo "the plate capacitance was not measured"
  quit 1
end
let cap = max(q_p / (v_p1 - v_p0), q_n / (v_n1 - v_n0))
let ron_kohm = ron / 1e3
let cap_pf = cap * 1e12
let tau_ns = ron * cap * 1e9
echo "top_gate_boost_v = $&boost"
echo "switch_ron_kohm = $&ron_kohm"
echo "top_cap_pf = $&cap_pf"
echo "track_tau_ns = $&tau_ns"

* record the run time for the CI log
rusage totalcputime
.endc

.end
