* kei-split comparator decisions in time

.include ../ip/bias.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp

* supply through its source impedance, and the half supply for the measurements
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VHALF HALFVDD 0 {vdd / 2}

* bias from the constant-gm block
Xbias VDD 0 NBIAS bias

* top plates at VCM behind the array capacitance, stepped as the DAC steps them
* Differential input at the preamplifier (TOPN - TOPP), one value a decision: +100 mV, -0.1 mV, +1 mV, -1 mV,
* +0.1 mV, -0.1 mV, +10 uV, -10 uV, +100 mV and -0.1 mV. Each step lands 0.5 ns after the latch clock falls and
* 13.5 ns before it rises again, the settling delay of the clock generator's RC timer at typical.
.param cm = {0.75 * vref}
VTOPN TOPNS 0 pwl(
+ 0n {cm + 0.05} 24.5n {cm + 0.05} 24.6n {cm - 5e-05} 42.5n {cm - 5e-05} 42.6n {cm + 0.0005}
+ 60.5n {cm + 0.0005} 60.6n {cm - 0.0005} 78.5n {cm - 0.0005} 78.6n {cm + 5e-05} 96.5n {cm + 5e-05}
+ 96.6n {cm - 5e-05} 114.5n {cm - 5e-05} 114.6n {cm + 5e-06} 132.5n {cm + 5e-06} 132.6n {cm - 5e-06}
+ 150.5n {cm - 5e-06} 150.6n {cm + 0.05} 168.5n {cm + 0.05} 168.6n {cm - 5e-05})
VTOPP TOPPS 0 pwl(
+ 0n {cm - 0.05} 24.5n {cm - 0.05} 24.6n {cm + 5e-05} 42.5n {cm + 5e-05} 42.6n {cm - 0.0005}
+ 60.5n {cm - 0.0005} 60.6n {cm + 0.0005} 78.5n {cm + 0.0005} 78.6n {cm - 5e-05} 96.5n {cm - 5e-05}
+ 96.6n {cm + 5e-05} 114.5n {cm + 5e-05} 114.6n {cm - 5e-06} 132.5n {cm - 5e-06} 132.6n {cm + 5e-06}
+ 150.5n {cm + 5e-06} 150.6n {cm - 0.05} 168.5n {cm - 0.05} 168.6n {cm + 5e-05})
RTOPN TOPNS TOPN 100
RTOPP TOPPS TOPP 100
CARRN TOPN 0 1.1p
CARRP TOPP 0 1.1p

* latch clock as the clock generator's last inverter drives it, high for 4 ns from 20 ns, every 18 ns
VCLKL CLKLS 0 pulse(0 {vdd} 20n 0.1n 0.1n 3.9n 18n 10)
RCLKL CLKLS CLKL 500

* the comparator, with the loop and the clock generator as its loads
Xpreamp VDD 0 TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD 0 OUTP OUTN CLKL DOUT READY latch
CLDOUT DOUT 0 5f
CLREADY READY 0 8f

.control
set num_threads=1
save v(halfvdd) v(clkl) v(ready) v(dout)
tran 5p 202n 0 5p

* time each decision from the latch clock to READY, and check the bit and its lead on READY
* The 10 uV cycles time the regeneration only, because an offset of that size is no fault.
let half = v(halfvdd)[0]
let expected = 0 * vector(10)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let expected[6] = 1
let expected[8] = 1
let decide = 0 * vector(10)
let wrong = 0
let missing = 0
let lead_min = 1
let previous = -1
let k = 0
while k lt 10
  let start = 19n + k * 18n
  let clocked = -1
  meas tran clocked when v(clkl)=$&half rise=1 td=$&start
  let tready = -1
  meas tran tready when v(ready)=$&half rise=1 td=$&start
  if (clocked lt 0) | (tready lt clocked) | (tready gt start + 5n)
    let missing = missing + 1
  else
    let decide[k] = tready - clocked
    let sense = tready + 0.3n
    meas tran bit find v(dout) at=$&sense
    let got = 0
    if bit gt half
      let got = 1
    end
    if (abs(got - expected[k]) gt 0.5) & (k ne 6) & (k ne 7)
      let wrong = wrong + 1
    end
    if (previous ge 0) & (abs(got - previous) gt 0.5)
      let flipped = -1
      meas tran flipped when v(dout)=$&half cross=1 td=$&clocked
      if flipped gt clocked
        let lead_min = min(lead_min, tready - flipped)
      else
        let missing = missing + 1
      end
    end
    let previous = got
  end
  let k = k + 1
end

* regeneration time constant from the decision times at 1 mV and 10 uV
if missing eq 0
  let slow = (decide[6] + decide[7]) / 2
  let fast = (decide[2] + decide[3]) / 2
  let tau_ps = (slow - fast) / ln(100) * 1e12
  let decide_1mv_ns = fast * 1e9
  let decide_10uv_ns = slow * 1e9
  let recovery_ns = max(decide[1], decide[9]) * 1e9
  let lead_ns = lead_min * 1e9
  echo "missing_decisions = 0"
  echo "wrong_decisions = $&wrong"
  echo "regeneration_tau_ps = $&tau_ps"
  echo "decide_1mv_ns = $&decide_1mv_ns"
  echo "decide_10uv_ns = $&decide_10uv_ns"
  echo "decide_after_overload_ns = $&recovery_ns"
  echo "dout_lead_ns = $&lead_ns"
else
  echo "missing_decisions = $&missing"
  echo "the latch did not decide in every cycle, so no time is printed"
end

* record the run time for the CI log
rusage totalcputime
.endc

.end
