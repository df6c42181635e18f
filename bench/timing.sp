* kei-split decision timing and DAC settling

.include converter.inc

* Clock high from the operating point for 11.3 us, then 1 MHz. The first decision of +1.1 V reads its largest
* residual when the zero before it follows a long tracking phase, so the deck tracks as long as the
* 17-conversion clock does before its first hold edge.
VCLK CLKS 0 pwl(
+ 0u {vdd} 11.3u {vdd} 11.301u 0 11.8u 0
+ 11.801u {vdd} 12.3u {vdd} 12.301u 0 12.8u 0
+ 12.801u {vdd} 13.3u {vdd} 13.301u 0 13.8u 0
+ 13.801u {vdd} 14.3u {vdd} 14.301u 0 14.8u 0
+ 14.801u {vdd} 15.3u {vdd} 15.301u 0 15.8u 0
+ 15.801u {vdd} 16.3u {vdd} 16.301u 0 16.8u 0
+ 16.801u {vdd} 17.3u {vdd} 17.301u 0 17.8u 0
+ 17.801u {vdd})

* levels in conversion order, each set 5 to 25 ns into the tracking phase before its hold edge
VINPS INPS 0 pwl(
+ 0n 0.600000 11805n 0.600000 11825n 1.150000 12805n 1.150000
+ 12825n 0.050000 13805n 0.050000 13825n 0.598828 14805n 0.598828
+ 14825n 0.600000 15805n 0.600000 15825n 1.150000 16805n 1.150000
+ 16825n 0.050000)
VINNS INNS 0 pwl(
+ 0n 0.600000 11805n 0.600000 11825n 0.050000 12805n 0.050000
+ 12825n 1.150000 13805n 1.150000 13825n 0.601172 14805n 0.601172
+ 14825n 0.600000 15805n 0.600000 15825n 0.050000 16805n 0.050000
+ 16825n 1.150000)

* Start the refresh ramp empty, as the clock's rise at 1.2 us leaves it in the 17-conversion clock, so that
* the refreshes of the long phase fall at the same times before the first hold edge.
.ic v(xdut.xclkgen.ramp)=0

.csparam supply = {vdd}
.csparam reference = {vref}

* Gear integration, because the trapezoidal rule rings on the floating top plates at the 1 ns step and
* moved codes by up to 2.5 LSB between two runs of one deck
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(clk) v(xdut.clkb) v(xdut.xclkgen.busy) v(xdut.ready) v(xdut.clkl) v(xdut.topp) v(xdut.topn)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.xdac.bp9) v(xdut.xdac.bp8) v(xdut.xdac.bp7) v(xdut.xdac.bp6) v(xdut.xdac.bp5)
+ v(xdut.xdac.bp4) v(xdut.xdac.bp3) v(xdut.xdac.bp2) v(xdut.xdac.bp1) v(xdut.xdac.bp0)
+ v(xdut.xdac.bn9) v(xdut.xdac.bn8) v(xdut.xdac.bn7) v(xdut.xdac.bn6) v(xdut.xdac.bn5)
+ v(xdut.xdac.bn4) v(xdut.xdac.bn3) v(xdut.xdac.bn2) v(xdut.xdac.bn1) v(xdut.xdac.bn0)
+ v(xdut.xdac.bsp) v(xdut.xdac.bsn) v(xdut.xdac.btn)

* Hold the supplies and the reference at their final values from the operating point, so that VCM starts
* settled on its 20 pF. Reset is released early in the long tracking phase.
alter @vsup[pwl] = [ 0 $&supply 1u $&supply ]
alter @vsupd[pwl] = [ 0 $&supply 1u $&supply ]
alter @vrefs[pwl] = [ 0 $&reference 1u $&reference ]
alter @vrst[pwl] = [ 0 0 0.1u 0 0.11u $&supply ]

* Convert zero, both ends of the range and one LSB below zero at the converter's own timing, then zero and
* both ends again with every latch clock held off longer, in one transient. The held-off pass gives the
* settled top-plate difference for the same trial code, and the previous decision's kickback has died away
* by its latch clock. The settled zero gives the settled +1.1 V the same previous conversion as the first.
* A second transient cannot be used, because the co-simulated loop keeps its state from the first one and
* never resets.
let conversions = 4
let settled = 3
let match = vector(settled)
let match[0] = 0
let match[1] = 1
let match[2] = 2
let total = conversions + settled
let pins = vector(total)
let hold = vector(total)
let ends = vector(total)
let top = vector(10 * total)
let wait = vector(10 * total)
let codes = vector(total)
let tenth = vector(total)
let missing = 0
let worst = vector(2)
let shortest = vector(2)
let stretch = 1

* pause in the tracking phase after the last conversion of the first pass
stop when time > 14.95u
tran 1n 18u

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
    let start = 11.2u + j * 1u
    let pin = -1
    let rising = -1
    meas tran pin when v(clk)=$&half fall=1 td=$&start
    meas tran rising when v(clk)=$&half rise=1 td=$&start
    let missing = missing + (pin lt 0) + (rising lt pin)

    * Take the hold edge from CLKB where a refresh held CLKB high past the pin's edge, because the
    * conversion and its first settling wait start there. At 11.3 us of tracking the refreshes miss the
    * first hold edge at the five corners but not at ss_cold_hv_rc. CLKB must then stay low until the clock
    * rises, so a refresh that leaves too little of the low phase counts as missing.
    let internal = -1
    let released = -1
    meas tran internal when v(xdut.clkb)=$&half fall=1 td=$&start
    meas tran released when v(xdut.clkb)=$&half rise=1 td=$&internal
    let missing = missing + (internal lt 0) + (released lt rising)
    let edge = pin
    if internal gt (pin + 5n)
      let edge = internal
      let delay = (internal - pin) * 1e9
      echo "conversion $&j: a refresh held the hold edge $&delay ns past the clock pin"
    end
    let pins[j] = pin
    let hold[j] = edge
    let ends[j] = rising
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
    let tread = rising + 50n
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

    * report how far the first hold edge fell from the last refresh of the long phase
    let refresh_start = -1
    let refresh_end = -1
    meas tran refresh_start when v(xdut.xclkgen.busy)=$&half rise=last
    meas tran refresh_end when v(xdut.xclkgen.busy)=$&half fall=last
    let missing_first = missing_first + (refresh_end lt 0) + (refresh_end gt hold[0])
    let refresh_from = refresh_start * 1e6
    let refresh_to = refresh_end * 1e6
    let refresh_lead = (pins[0] - refresh_end) * 1e9
    echo "long tracking phase: last refresh from $&refresh_from to $&refresh_to us, $&refresh_lead ns before the clock pin's hold edge"

    * bottom-plate range from each hold edge to the next clock rise, while the plates are driven
    let plate_min = 10
    let plate_max = -10
    let j = 0
    while j lt conversions
      let from = hold[j]
      let to = ends[j] - 10n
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
