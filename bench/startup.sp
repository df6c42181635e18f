kei-split bias start-up on a supply ramp

.include ../ip/bias.sp
.include ../ip/preamp.sp

* ramp the supply through 1 ohm
VSUPPLY SUPPLY 0 dc {vdd} pwl(0 0 10u {vdd})
RSUPPLY SUPPLY VDD 1

* place the bias under test
XBIAS VDD 0 NBIAS bias

* load with the preamplifier, inputs at 0.9 V
VCM CMSRC 0 0.9
RINP CMSRC INP 100
RINN CMSRC INN 100
VTAIL PREVSS 0 0
XPRE VDD PREVSS INP INN NBIAS OUTP OUTN preamp
COUTP OUTP 0 10f ; latch input pair
COUTN OUTN 0 10f

.nodeset v(NBIAS)=0.7

* Gear integration, like every bench of the converter
.options method=gear

.control
set num_threads=1
let tramp = 10e-6
let tstop = 40e-6

* find the running point at the final supply
* The nodeset steers this op to the running point. Settling is judged against it, because a bias held in its zero state would otherwise look settled at 0 A.
op
let ifinal = i(vtail)

* ramp the supply and follow the tail current
tran 5n $&tstop
let ifinal = op1.ifinal
let itail = i(vtail)
let n = length(time)
let index = vector(n)
let outside = abs(itail - ifinal) gt 0.05 * ifinal
let last = vecmax(outside * index)

* time the last exit from the 5 percent band
* A current still outside the band at the end, or a running point below 1 uA, gives the run length after the ramp, which is then only a lower bound.
if (ifinal < 1e-6) | (outside[n-1] > 0.5)
  let settle = tstop - tramp
else
  let settle = time[last+1] - tramp
end
if settle < 0
  let settle = 0
end

* print the figures
let settle_us = settle * 1e6
let ibias_ua = itail[n-1] * 1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"

* record the run time for the CI log
rusage totalcputime
.endc

.end
