* kei-split decision timing and DAC settling

.include converter.inc

* Clock high from the operating point, then one 100 ns hold phase that charges the boost capacitors, then
* 1 MHz with the first measured hold edge at 0.9 us. The operating point leaves the bootstrapped gates at
* their leakage levels, so the conversion of that short hold phase is not measured.
VCLK CLKS 0 pwl(
+ 0u {vdd} 0.3u {vdd} 0.301u 0 0.4u 0
+ 0.401u {vdd} 0.9u {vdd} 0.901u 0 1.4u 0
+ 1.401u {vdd} 1.9u {vdd} 1.901u 0 2.4u 0
+ 2.401u {vdd} 2.9u {vdd} 2.901u 0 3.4u 0
+ 3.401u {vdd} 3.9u {vdd} 3.901u 0 4.4u 0
+ 4.401u {vdd} 4.9u {vdd} 4.901u 0 5.4u 0
+ 5.401u {vdd} 5.9u {vdd} 5.901u 0 6.4u 0
+ 6.401u {vdd})

* levels in conversion order, each set 5 to 25 ns into the tracking phase before its hold edge
VINPS INPS 0 pwl(
+ 0n 0.600000 1405n 0.600000 1425n 1.150000 2405n 1.150000
+ 2425n 0.050000 3405n 0.050000 3425n 0.598828 4405n 0.598828
+ 4425n 1.150000 5405n 1.150000 5425n 0.050000)
VINNS INNS 0 pwl(
+ 0n 0.600000 1405n 0.600000 1425n 0.050000 2405n 0.050000
+ 2425n 1.150000 3405n 1.150000 3425n 0.601172 4405n 0.601172
+ 4425n 0.050000 5405n 0.050000 5425n 1.150000)

.csparam supply = {vdd}
.csparam reference = {vref}

* Gear integration, because the trapezoidal rule rings on the floating top plates at the 1 ns step and
* moved codes by up to 2.5 LSB between two runs of one deck
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(clk) v(xdut.ready) v(xdut.clkl) v(xdut.topp) v(xdut.topn)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.xdac.bp9) v(xdut.xdac.bp8) v(xdut.xdac.bp7) v(xdut.xdac.bp6) v(xdut.xdac.bp5)
+ v(xdut.xdac.bp4) v(xdut.xdac.bp3) v(xdut.xdac.bp2) v(xdut.xdac.bp1) v(xdut.xdac.bp0)
+ v(xdut.xdac.bn9) v(xdut.xdac.bn8) v(xdut.xdac.bn7) v(xdut.xdac.bn6) v(xdut.xdac.bn5)
+ v(xdut.xdac.bn4) v(xdut.xdac.bn3) v(xdut.xdac.bn2) v(xdut.xdac.bn1) v(xdut.xdac.bn0)
+ v(xdut.xdac.bsp) v(xdut.xdac.bsn) v(xdut.xdac.btn)

* Hold the supplies and the reference at their final values from the operating point, so that VCM starts
* settled on its 20 pF and the bench needs no 11 us of tracking. Reset is released before the first hold edge.
alter @vsup[pwl] = [ 0 $&supply 1u $&supply ]
alter @vsupd[pwl] = [ 0 $&supply 1u $&supply ]
alter @vrefs[pwl] = [ 0 $&reference 1u $&reference ]
alter @vrst[pwl] = [ 0 0 0.1u 0 0.11u $&supply ]

* Convert zero, both ends of the range and one LSB below zero at the converter's own timing, then both ends
* again with every latch clock held off longer, in one transient. The held-off pass gives the settled top-plate difference
* for the same trial code, and the previous decision's kickback has died away by its latch clock. A second
* transient cannot be used, because the co-simulated loop keeps its state from the first one and never resets.
let conversions = 4
let settled = 2
let match = vector(settled)
let match[0] = 1
let match[1] = 2
let total = conversions + settled
let hold = vector(total)
let top = vector(10 * total)
let wait = vector(10 * total)
let codes = vector(total)
let tenth = vector(total)
let missing = 0
let worst = vector(2)
let shortest = vector(2)
let stretch = 1

* pause in the tracking phase after the last conversion of the first pass
stop when time > 4.55u
tran 1n 6.6u

let pass = 0
while pass lt 2
  let first = 0
  let count = conversions
  if pass eq 1
    let first = conversions
    let count = settled

    * Scale the capacitors of the RC timer and of both replicas while every timer is disarmed. The factor
    * keeps the tenth decision inside 450 ns, well inside the 500 ns low phase of the clock.
    let stretch = min(2.5, 450n / worst[0])
    let timer_f = @c.xdut.xclkgen.xcc.c1[capacitance] * stretch
    let unit_f = @c.xdut.xclkgen.xcn0.c1[capacitance] * stretch
    alter @c.xdut.xclkgen.xcc.c1[capacitance] = $&timer_f
    alter @c.xdut.xclkgen.xcn0.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcn1.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcn2.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcn3.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcq0.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcq1.c1[capacitance] = $&unit_f
    alter @c.xdut.xclkgen.xcq2.c1[capacitance] = $&unit_f
    echo "settled pass: timer and replica capacitors scaled by $&stretch"

    * clear the pause condition, which would hold again at once, and go on
    delete all
    resume
  end
  let half = v(halfvdd)[0]
  let low = 0.2 * half
  let tpd = v(xdut.topp) - v(xdut.topn)

  * time each conversion from its hold edge at the clock pin to its tenth READY
  let worst[pass] = 0
  let shortest[pass] = 1
  let k = 0
  while k lt count
    let j = first + k
    let start = 0.8u + j * 1u
    let edge = -1
    meas tran edge when v(clk)=$&half fall=1 td=$&start
    let missing = missing + (edge lt 0)
    let hold[j] = edge
    let previous = edge
    let n = 1
    while n le 10
      let ready = -1
      meas tran ready when v(xdut.ready)=$&half rise=$&n td=$&edge
      let missing = missing + (ready lt 0)

      * Read the top-plate difference 0.5 ns before the latch clock reaches a tenth of VDD. The clock edge
      * itself kicks the top plates by about 1 LSB within 0.3 ns, and a reading on the edge is noise.
      let clock = -1
      meas tran clock when v(xdut.clkl)=$&low rise=$&n td=$&edge
      let missing = missing + (clock lt 0) + (clock gt ready)
      let index = j * 10 + n - 1
      let sample = 0
      let before = clock - 0.5n
      meas tran sample find tpd at=$&before
      let top[index] = sample
      let wait[index] = clock - previous
      if n gt 1
        let shortest[pass] = min(shortest[pass], ready - previous)
      end
      let previous = ready
      let n = n + 1
    end
    let tenth[j] = (ready - edge) * 1e9
    let worst[pass] = max(worst[pass], ready - edge)

    * read the code 50 ns after the clock rise that ends the conversion
    let tread = edge + 0.55u
    let code = 0
    let bit = 0
    while bit lt 10
      meas tran level find v(code$&bit) at=$&tread
      let code = code + (level gt half) * 2^bit
      let bit = bit + 1
    end
    meas tran flag find v(valid) at=$&tread
    let missing = missing + (flag lt half)
    let codes[j] = code
    let k = k + 1
  end

  if pass eq 0
    let missing_first = missing

    * bottom-plate range from each hold edge to the next clock rise, while the plates are driven
    let plate_min = 10
    let plate_max = -10
    let j = 0
    while j lt conversions
      let from = hold[j]
      let to = hold[j] + 0.49u
      let lowest = 10
      foreach plate bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bsp bsn btn
        let plate_low = 10
        let plate_high = -10
        meas tran plate_low min v(xdut.xdac.$plate) from=$&from to=$&to
        meas tran plate_high max v(xdut.xdac.$plate) from=$&from to=$&to
        let missing_first = missing_first + (plate_low gt 9) + (plate_high lt -9)
        let lowest = min(lowest, plate_low)
        let plate_max = max(plate_max, plate_high)
      end
      let plate_min = min(plate_min, lowest)
      let code = codes[j]
      let time_ns = tenth[j]
      echo "conversion $&j: code $&code, tenth decision $&time_ns ns, lowest bottom plate $&lowest V"
      let j = j + 1
    end
  end
  let pass = pass + 1
end
let t_decide = worst[0] * 1e9
let period = shortest[0] * 1e9
let t_settled = worst[1] * 1e9

* take the top-plate step of one LSB from the settled first and second decisions, 256 LSB apart
let step = 0
let m = 0
while m lt settled
  let j = (conversions + m) * 10
  let step = step + abs(top[j + 1] - top[j]) / 256 / settled
  let m = m + 1
end
let step_mv = step * 1e3

* Compare a decision only where both passes reached the same trial code, which takes in a decision that
* the settled pass makes otherwise. Every settled decision must wait at least 5 ns longer.
let compared = 0
let held_off = 1
let residual = 0
let worst_conversion = -1
let worst_decision = -1
let m = 0
while m lt settled
  let k = match[m]
  let code_a = codes[k]
  let code_b = codes[conversions + m]
  echo "settled conversion $&m repeats conversion $&k: code $&code_b"
  let n = 0
  while n lt 10
    let index = k * 10 + n
    let repeat = (conversions + m) * 10 + n
    let above = 2^(10 - n)
    let same_trial = floor(code_a / above) eq floor(code_b / above)
    let compared = compared + same_trial
    let held_off = held_off * ((wait[repeat] - wait[index]) gt 5n)
    let error = same_trial * abs(top[index] - top[repeat]) / step
    if error gt residual
      let residual = error
      let worst_conversion = k
      let worst_decision = n + 1
    end
    let n = n + 1
  end
  let m = m + 1
end

* print the figures that were measured
echo "missing_decisions = $&missing_first"
if missing_first eq 0
  echo "t_decide_ns = $&t_decide"
  echo "ready_period_min_ns = $&period"
  echo "bottom_plate_min_v = $&plate_min"
  echo "bottom_plate_max_v = $&plate_max"
else
  echo "a conversion made fewer than ten decisions, so no time or plate range is printed"
end
echo "settled pass: t_decide $&t_settled ns, top-plate step of one LSB $&step_mv mV"
echo "settled pass: $&compared decisions compared, held off $&held_off"
echo "settled pass: largest residual at conversion $&worst_conversion, decision $&worst_decision"
if (missing eq 0) * held_off * (step gt 1m) * (compared ge settled) eq 1
  echo "dac_residual_lsb = $&residual"
else
  echo "the settled pass missed a decision or was not held off, so no residual is printed"
end

* record the run time for the CI log
rusage totalcputime
.endc

.end
