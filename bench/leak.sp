* kei-split leak of the top plates and LSB nodes while converting

.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/sampler.sp
.include ../ip/split_dac.sp

* supplies through their source impedances
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VREFS REFS 0 {vref}
RREFS REFS VREF 20
VGND VSS 0 0

* clock held low, so every switch sits as a conversion leaves it
VCLK CLK 0 0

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

* Force each plate and LSB node through an ammeter. One sweep from 0 to 1 takes the top plates over 0.3 to
* 1.5 V and the LSB nodes over -0.1 to 1.27 V, the N side in the opposite order.
VSWEEP SWEEP 0 0
BFTP FTP 0 V = 0.3 + 1.2 * v(sweep)
VMTP FTP TOPP 0
BFTN FTN 0 V = 1.5 - 1.2 * v(sweep)
VMTN FTN TOPN 0
BFLP FLP 0 V = -0.1 + 1.37 * v(sweep)
VMLP FLP XDAC.LP 0
BFLN FLN 0 V = 1.27 - 1.37 * v(sweep)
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

.options klu
.csparam supply = {vdd}

.control
set num_threads=1

* Turn off the transient fallback of a failed operating point. It would integrate from zero for 10 us and
* hand on whatever state the leak-held nodes reached, so a sweep that does not converge must fail instead.
optran 1 1 1 0 0 0

* Every junction of the kit's devices carries gmin in parallel, 1.5 pA at 1.5 V with the default 1e-12 S,
* which is as large as the cold corners' leaks. Sweep with gmin lowered by 100, then by 1000, and report the
* second. At 1e-16 S the operating point fails at ss_cold on the nodes between two off devices.
* The gmin current is linear in gmin, so a ninth of the change between the sweeps is gmin's part of the
* reported figure, at most 1e-15 S times the node's voltage to its body (2e-6 nA). At the cold corners that
* part is the whole top-plate figure, because the switch itself leaks less than the sweep resolves (a few
* attoamperes), so the figure there overstates the leak.
let points = 17
let gmins = vector(2)
let gmins[0] = 1e-14
let gmins[1] = 1e-15
let tops = vector(2) * 0 - 1
let lsbs = vector(2) * 0 - 1
save v(sweep) v(topg) v(topsw) v(topswb) v(en) v(insw) v(gp) v(gn)
+ v(ftp) v(ftn) v(flp) v(fln) i(vmtp) i(vmtn) i(vmlp) i(vmln)

let run = 0
while run lt 2
  let gmin = gmins[run]
  option gmin=$&gmin
  echo "leak: dc sweep with gmin $&gmin S"
  dc VSWEEP 0 1 0.0625

  * check that the sweep reached its end
  let swept = 0
  let swept = length(v(sweep))
  if swept ne points
    echo "leak: the dc sweep stopped after $&swept of $&points points"
    quit 1
  end

  * check that the switches sit as the converter holds them while converting
  let low = vecmax(abs(v(topg))) + vecmax(abs(v(topsw))) + vecmax(abs(v(insw)))
  let low = low + vecmax(abs(v(gp))) + vecmax(abs(v(gn)))
  let high = vecmin(v(topswb)) + vecmin(v(en)) - 2 * supply
  if low gt 0.01 or abs(high) gt 0.01
    echo "leak: the switches are not in their converting state"
    quit 1
  end

  * take the largest current of each pair over the sweep
  let top = -1
  let lsb = -1
  let top = max(vecmax(abs(i(vmtp))), vecmax(abs(i(vmtn)))) * 1e9
  let lsb = max(vecmax(abs(i(vmlp))), vecmax(abs(i(vmln)))) * 1e9
  if top lt 0 or lsb lt 0
    echo "leak: the currents were not read"
    quit 1
  end
  let const.tops[run] = top
  let const.lsbs[run] = lsb
  echo "leak: top plate $&top nA, LSB node $&lsb nA"
  let const.run = run + 1
end

* record the reported sweep
set wr_singlescale
set wr_vecnames
wrdata leak.txt v(ftp) v(ftn) v(flp) v(fln) i(vmtp) i(vmtn) i(vmlp) i(vmln)
setplot const
if tops[0] lt 0 or tops[1] lt 0 or lsbs[0] lt 0 or lsbs[1] lt 0
  echo "leak: a sweep left no figure"
  quit 1
end

* Fail where the figures move by more than gmin's own junction current can explain, with a margin of 2,
* because then gmin has moved a node that the leak depends on.
let top_gmin = abs(tops[0] - tops[1]) / 9
let lsb_gmin = abs(lsbs[0] - lsbs[1]) / 9
let bound = 2 * gmins[1] * (supply + 0.1) * 1e9
echo "leak: gmin carries $&top_gmin nA of the top-plate figure and $&lsb_gmin nA of the LSB figure"
if top_gmin gt bound or lsb_gmin gt bound
  echo "leak: gmin moves the figures by more than its own current of at most $&bound nA"
  quit 1
end

let top_leak = tops[1]
let lsb_leak = lsbs[1]
let top_leak_gmin = tops[0]
let lsb_leak_gmin = lsbs[0]
echo "top_leak_na = $&top_leak"
echo "lsb_leak_na = $&lsb_leak"
echo "top_leak_tenfold_gmin_na = $&top_leak_gmin"
echo "lsb_leak_tenfold_gmin_na = $&lsb_leak_gmin"

* record the run time for the CI log
rusage totalcputime
.endc

.end
