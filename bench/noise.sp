Comparator noise, preamplifier into the latch input

.include ../ip/bias.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp

* feed the supply through its source impedance
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* bias from the constant-gm block
Xbias VDD 0 NBIAS bias

* hold the top plates behind the array capacitance
* The open top-plate switches are 10 Gohm with their noise turned off, because the sampled kT/C noise has its own budget.
VCM CM 0 {0.75 * vref}
RTOPP TOPP CM 10g noisy=0
RTOPN TOPN CM 10g noisy=0
VSIGP BOTP CM dc 0 ac 0.5
VSIGN BOTN CM dc 0 ac -0.5
CARRP BOTP TOPP 1.1p
CARRN BOTN TOPN 1.1p

* sense the preamplifier's supply current
VIPRE VDD VDDPRE 0
Xpreamp VDDPRE 0 TOPP TOPN NBIAS OUTP OUTN preamp

* load with the latch held in reset
VCLKL CLKL 0 0
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch
CLDOUT DOUT 0 5f
CLREADY READY 0 5f

* start the set-reset latch in a held state, not at its balance point
.nodeset v(xlatch.q)={vdd} v(xlatch.qb)=0

.control
set num_threads=1

* read the operating point
op
let tail_vds_mv = 1000 * v(xpreamp.tail)
let preamp_ua = 1e6 * i(vipre)
let temp_k = @rtopp[temp] + 273.15
set tail_vds = "$&tail_vds_mv"
set preamp_current = "$&preamp_ua"
set temp_k = "$&temp_k"

* measure gain and bandwidth
ac dec 20 1e6 1e10
let gdiff = mag(v(outp) - v(outn)) / mag(v(topp) - v(topn))
let gain = -1
let f3db = -1
meas ac gain find gdiff at=1e6
let gcorner = gain / sqrt(2)
meas ac f3db when gdiff=$&gcorner fall=1
let bw_mhz = f3db / 1e6
set gain = "$&gain"
set bw = "$&bw_mhz"

* integrate the output noise from 100 Hz to well past the output pole
noise v(outp, outn) vsigp dec 20 100 1e10
setplot noise2
let preamp_vn_mv = 1000 * onoise_total / $gain

* Estimate the latch's own input noise and add it through the preamplifier gain, so vn_mv is an estimate.
* The input pair's thermal noise integrated until regeneration gives 4kT * gamma * 1.5 / integral(gm dt), with
* gamma = 2.5 for the kit's nfet_01v8 at the latch bias, 1.5 for the cross-coupled pairs, and 80 fF, the
* smallest integral of the input device's gm over the corners (ff_hot).
let latch_vn_mv = 1000 * sqrt(4 * 1.380649e-23 * $temp_k * 2.5 * 1.5 / 80e-15)
let vn_mv = sqrt(preamp_vn_mv^2 + (latch_vn_mv / $gain)^2)
set preamp_vn = "$&preamp_vn_mv"
set latch_vn = "$&latch_vn_mv"
set vn = "$&vn_mv"

* find the common-mode drop that costs 5 percent of the tail current
dc VCM 0.9 0.4 -0.002
let ipre = i(vipre)
let ilow = 0.95 * ipre[0]
let vcm_low = -1
meas dc vcm_low when ipre=$&ilow fall=1
let cm_headroom_mv = 1000 * (0.9 - vcm_low)

* report only what was measured
if $gain > 0 and $bw > 0 and vcm_low > 0
  echo "vn_mv = $vn"
  echo "gain = $gain"
  echo "preamp_vn_mv = $preamp_vn"
  echo "latch_vn_mv = $latch_vn"
  echo "bw_mhz = $bw"
  echo "tail_vds_mv = $tail_vds"
  echo "cm_headroom_mv = $&cm_headroom_mv"
  echo "preamp_ua = $preamp_current"
else
  echo "noise bench: a measurement failed, no figures printed"
end

* record the run time for the CI log
rusage totalcputime
.endc

.end
