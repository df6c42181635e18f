* kei-split comparator offset for the model

.include ../ip/bias.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp

.param vd = 0

* supply through its source impedance, and the half supply for the measurements
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VHALF HALFVDD 0 {vdd / 2}

* bias from the constant-gm block
Xbias VDD 0 NBIAS bias

* top plates at VCM behind the array capacitance, -50 mV for the first decision and vd for the second
.param cm = {0.75 * vref}
VTOPN TOPNS 0 pwl(0n {cm - 0.025} 24.5n {cm - 0.025} 24.6n {cm + vd / 2})
VTOPP TOPPS 0 pwl(0n {cm + 0.025} 24.5n {cm + 0.025} 24.6n {cm - vd / 2})
RTOPN TOPNS TOPN 100
RTOPP TOPPS TOPP 100
CARRN TOPN 0 1.1p
CARRP TOPP 0 1.1p

* latch clock as the clock generator's last inverter drives it, high for 4 ns from 20 ns, every 18 ns
VCLKL CLKLS 0 pulse(0 {vdd} 20n 0.1n 0.1n 3.9n 18n 2)
RCLKL CLKLS CLKL 500

* the comparator, with the loop and the clock generator as its loads
Xpreamp VDD 0 TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch
CLDOUT DOUT 0 5f
CLREADY READY 0 8f

.control
set num_threads=1
save v(halfvdd) v(ready) v(dout)

* bisect the input (TOPN - TOPP) at which the second decision flips, from -8 mV to +8 mV
* Twelve steps resolve 4 uV, a five-hundredth of an LSB at the top plates.
let low = -0.008
let high = 0.008
let step = 0
while step lt 12
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 20p 50n 0 20p
  let half = v(halfvdd)[0]
  let decided = -1
  meas tran decided when v(ready)=$&half rise=1 td=38n
  if decided lt 0
    echo "model_comparator: the latch did not decide at vd = $&middle"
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

* fail a trip point at either end of the search range
if low lt -0.00799 or high gt 0.00799
  echo "model_comparator: the trip point lies outside plus and minus 8 mV"
  quit 1
end

* the offset is the input that the trip point cancels
let offset_uv = -(low + high) / 2 * 1e6
echo "cmp_offset_uv = $&offset_uv"

rusage totalcputime
.endc

.end
