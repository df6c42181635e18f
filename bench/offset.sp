* kei-split offset at the first decision

.include ../ip/bias.sp
.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/sampler.sp
.include ../ip/split_dac.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp

.param vd=0

* half supply and the LSB, for the measurements
VHALF HALFVDD 0 {vdd / 2}
VLSB LSBREF 0 {2 * vref / 1024}

* supplies through their source impedances
VSUP VDD 0 {vdd}
VREFS REFS 0 {vref}
RREFS REFS VREF 20

* one hold edge at 30 ns; the operating point is the tracking state
VCLK CLKS 0 pwl(0 {vdd} 30n {vdd} 31n 0)
RCLK CLKS CLK 50

* inputs through 100 ohm a side
VINPS INPS 0 {0.6 + vd / 2}
RINP INPS VINP 100
VINNS INNS 0 {0.6 - vd / 2}
RINN INNS VINN 100

* the loop stands still at the MSB trial code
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
VDONE DONE 0 0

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
Xsampler VDD 0 INSW INSWB VINP VINN GP GN TOPSW TOPSWB VCM TOPG sampler
Xdac VDD 0 VREF VCM VINP VINN TOPP TOPN TOPSW TOPSWB TOPG GP GN
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN split_dac
Xpreamp VDD 0 TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch

* logic inputs that the loop would load
CLDOUT DOUT 0 5f
CLREADY READY 0 5f

* Gear integration, because the trapezoidal rule rings on the floating top plates, and each step of the
* bisection decides a fraction of a millivolt from balance
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(lsbref) v(dout) v(ready)

* bisect the input at which the first decision flips, from -32 mV to +32 mV
* Ten steps resolve 62.5 uV and keep a sample under a CPU-minute.
let low = -0.032
let high = 0.032
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 0.1n 60n
  let half = v(halfvdd)[0]
  let decided = -1
  meas tran decided when v(ready)=$&half rise=1 td=30n
  if decided lt 0
    echo "the latch did not decide at vd = $&middle"
    quit 1
  end
  let sense = decided + 0.3n
  meas tran bit find v(dout) at=$&sense
  if bit gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* fail a sample whose trip point lies outside the search range
if low lt -0.0319
  echo "the trip point lies below -32 mV"
  quit 1
end
if high gt 0.0319
  echo "the trip point lies above +32 mV"
  quit 1
end

* subtract the designed trip point of the MSB trial, half an LSB below zero
let lsb = v(lsbref)[0]
let trip_mv = (low + high) / 2 * 1000
let vos_mv = trip_mv + lsb / 2 * 1000
echo "trip_mv = $&trip_mv"
echo "vos_mv = $&vos_mv"

* record the run time for the CI log
rusage totalcputime
.endc

.end
