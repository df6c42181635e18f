* kei-split tracking from the end state of an endless tracking phase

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

* input before and after the step, differential, at 0.6 V common mode
.param level_before = -1.1
.param level_after = 1.1
.param edge_at = 3.6u
.csparam edge_at = {edge_at}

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

* Clock: tracking from the operating point, the hold edge 400 ns after the input step, then a fresh 500 ns
* tracking phase on the same input and a second hold edge. A refresh under way at the first hold edge delays
* it by up to about 250 ns, so the clock stays low for 800 ns.
VCLK CLKS 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 4.8u 0 4.801u {vdd} 5.3u {vdd} 5.301u 0)
RCLK CLKS CLK 50

* inputs through 100 ohm a side, stepped over the full range in 20 ns
VINPS INPS 0 pwl(0 {0.6 + level_before / 2} {edge_at} {0.6 + level_before / 2} {edge_at + 20n} {0.6 + level_after / 2})
RINP INPS VINP 100
VINNS INNS 0 pwl(0 {0.6 - level_before / 2} {edge_at} {0.6 - level_before / 2} {edge_at + 20n} {0.6 - level_after / 2})
RINN INNS VINN 100

* MSB trial code at every hold edge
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

* the latch stays reset, so no timer runs
VDONE DONE 0 {vdd}

* Start from the end state of an endless tracking phase. The operating point with CLK high and the refresh
* ramp held empty is the tracking state with the boost capacitors open, where the leaks alone set each
* boosted node. The ramp is released at time zero, so the transient shows the refresh restoring the boost.
.ic v(xclkgen.ramp)=0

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

* Gear integration, because the trapezoidal rule rings on the floating plates
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(lsbref) v(clk) v(clkb) v(topp) v(topn) v(vcm) v(gp) v(gn) v(topg) v(vinp) v(vinn)
+ v(xdac.bp9) v(xdac.bn9) v(xclkgen.ramp) v(xclkgen.refb) v(xclkgen.busy)
+ v(xsampler.boostp) v(xsampler.boostn) v(xsampler.boostt)

* A failed operating point must stop the run, not fall back to a transient from zero
optran 1 1 1 0 0 0

* Read the end state at two values of gmin. At the cold corners the boosted nodes sit on leaks of a few
* femtoamperes, and gmin, which pulls each node toward ground, sets them: the default places them lower than
* the circuit would, so the run below starts from a harsher state than the real one. A transient's first
* point is its operating point with the ramp held empty.
tran 1n 2n
let end_gate = v(topg)[0] - v(vcm)[0]
set end_gate_gmin12 = "$&end_gate"
option gmin=1e-14
tran 1n 2n
let end_gate = v(topg)[0] - v(vcm)[0]
set end_gate_gmin14 = "$&end_gate"
option gmin=1e-12
echo "end state, top-plate gate over VCM: $end_gate_gmin12 V at gmin 1e-12, $end_gate_gmin14 V at 1e-14"

* Run the step up, then the step down, each from the end state at its own starting input
set failed = 0
set direction = 0
while $direction < 2
  if $direction = 1
    alterparam level_before=1.1
    alterparam level_after=-1.1
    reset
  end
  tran $&step 5.7u
  rusage totalcputime
  let half = v(halfvdd)[0]
  let lsb = v(lsbref)[0]
  let over_p = v(gp) - v(vinp)
  let over_n = v(gn) - v(vinn)
  let over_t = v(topg) - v(vcm)
  let error_topp = v(topp) - v(vcm)
  let error_topn = v(topn) - v(vcm)
  let error_bp = v(xdac.bp9) - v(vinp)
  let error_bn = v(xdac.bn9) - v(vinn)

  * hold edges as the clock generator gives them, after any refresh that was under way
  let hold_end = -1
  let hold_fresh = -1
  meas tran hold_end when v(clkb)=$&half fall=1
  meas tran hold_fresh when v(clkb)=$&half fall=2
  if hold_end lt 0 or hold_fresh lt 0
    echo "the hold edges were not found"
    set failed = 1
    break
  end
  let read_end = hold_end + 300n
  let read_fresh = hold_fresh + 300n
  let plus_end = -10
  let minus_end = -10
  let plus_fresh = -10
  let minus_fresh = -10
  meas tran plus_end find v(topp) at=$&read_end
  meas tran minus_end find v(topn) at=$&read_end
  meas tran plus_fresh find v(topp) at=$&read_fresh
  meas tran minus_fresh find v(topn) at=$&read_fresh
  if plus_end lt -5 or minus_end lt -5 or plus_fresh lt -5 or minus_fresh lt -5
    echo "the top plates were not read after the hold edges"
    set failed = 1
    break
  end
  let held_end = plus_end - minus_end
  let held_fresh = plus_fresh - minus_fresh
  echo "direction $direction: hold edge at $&hold_end s after the end state, $&hold_fresh s after 500 ns"
  echo "direction $direction: top-plate difference $&held_end V after the end state, $&held_fresh V fresh"

  * refreshes before the hold edge, and the boost just before each, where it has drooped furthest
  let count = 0
  let refresh = 1
  let low_p = 10
  let low_n = 10
  let low_t = 10
  let first_refresh = -1
  let settle_from = $&edge_at + 20n
  while refresh lt 20
    let refresh_at = -1
    meas tran refresh_at when v(xclkgen.refb)=$&half fall=$&refresh
    if refresh_at lt 0 or refresh_at gt hold_end
      break
    end
    if refresh eq 1
      let first_refresh = refresh_at
      let busy_rise = -1
      let busy_fall = -1
      let ref_end = -1
      meas tran busy_rise when v(xclkgen.busy)=$&half rise=1
      meas tran busy_fall when v(xclkgen.busy)=$&half fall=1
      meas tran ref_end when v(xclkgen.refb)=$&half rise=1
      if busy_rise lt 0 or busy_fall lt busy_rise or ref_end lt refresh_at
        echo "the first refresh was not read"
        set failed = 1
        break
      end
      let busy_ns = (busy_fall - busy_rise) * 1e9
      let width_ns = (ref_end - refresh_at) * 1e9
      let first_us = refresh_at * 1e6
      let refresh_width = ref_end - refresh_at
      set busy_$direction = "$&busy_ns"
      set width_$direction = "$&width_ns"
      set first_$direction = "$&first_us"
    end
    let before = refresh_at - 1n
    let gate_p = -10
    let gate_n = -10
    let gate_t = -10
    meas tran gate_p find over_p at=$&before
    meas tran gate_n find over_n at=$&before
    meas tran gate_t find over_t at=$&before
    echo "refresh $&refresh at $&refresh_at s: gates over their sources $&gate_p $&gate_n $&gate_t V before it"
    if refresh gt 1
      let low_p = min(low_p, gate_p)
      let low_n = min(low_n, gate_n)
      let low_t = min(low_t, gate_t)
    end
    let last_refresh = refresh_at
    if refresh_at + refresh_width gt settle_from
      let settle_from = refresh_at + refresh_width
    end
    let count = count + 1
    let refresh = refresh + 1
  end
  if $failed = 1
    break
  end
  if count lt 2
    echo "fewer than two refreshes ran before the hold edge"
    set failed = 1
    break
  end
  let period_us = (last_refresh - first_refresh) / (count - 1) * 1e6
  set period_$direction = "$&period_us"

  * the boost at the hold edge
  let before = hold_end - 1n
  let gate_p = -10
  let gate_n = -10
  let gate_t = -10
  meas tran gate_p find over_p at=$&before
  meas tran gate_n find over_n at=$&before
  meas tran gate_t find over_t at=$&before
  if gate_p lt -5 or gate_n lt -5 or gate_t lt -5
    echo "the gates were not read before the hold edge"
    set failed = 1
    break
  end
  let low_p = min(low_p, gate_p)
  let low_n = min(low_n, gate_n)
  let low_t = min(low_t, gate_t)

  * highest gate over source from the first refresh on, steps and phase edges included
  let high_p = -10
  let high_n = -10
  let high_t = -10
  meas tran high_p max over_p from=$&first_refresh to=5.7u
  meas tran high_n max over_n from=$&first_refresh to=5.7u
  meas tran high_t max over_t from=$&first_refresh to=5.7u
  if high_p lt -5 or high_n lt -5 or high_t lt -5
    echo "the highest gates were not read"
    set failed = 1
    break
  end
  echo "direction $direction: lowest gate over source $&low_p $&low_n $&low_t V, highest $&high_p $&high_n $&high_t V"

  * Tracking time constants from each plate's error at the later of the input edge's end and the end of
  * any refresh that overlaps it (e0), and 8 and 14 ns later (e1, e2), since the plates float through a
  * refresh and the gates take a few nanoseconds to rise after it. Every rule below can only lengthen the
  * constant: an error under 20 uV counts as 20 uV, and an error already under 200 uV after 8 ns gives the
  * constant of a decay from e0 to 200 uV in 8 ns.
  let t0 = settle_from
  let t1 = settle_from + 8n
  let t2 = settle_from + 14n
  let taus = vector(4)
  let plate = 0
  while plate lt 4
    let e0 = 10
    let e1 = 10
    let e2 = 10
    if plate eq 0
      let error = error_topp
    end
    if plate eq 1
      let error = error_topn
    end
    if plate eq 2
      let error = error_bp
    end
    if plate eq 3
      let error = error_bn
    end
    meas tran e0 find error at=$&t0
    meas tran e1 find error at=$&t1
    meas tran e2 find error at=$&t2
    if e0 gt 5 or e1 gt 5 or e2 gt 5
      echo "plate $&plate was not read after the input edge"
      set failed = 1
      break
    end
    let a0 = abs(e0)
    let a1 = abs(e1)
    let a2 = max(abs(e2), 20e-6)
    let tau = 0
    if a1 ge 200e-6
      if abs(e2) ge a1
        let tau = 1
      else
        let tau = (t2 - t1) / ln(a1 / a2)
      end
    else
      if a0 gt 200e-6
        let tau = (t1 - t0) / ln(a0 / 200e-6)
      end
    end
    echo "plate $&plate: errors $&e0 $&e1 $&e2 V, time constant $&tau s"
    let taus[plate] = tau
    let plate = plate + 1
  end
  if $failed = 1
    break
  end
  let tau_top = max(taus[0], taus[1])
  let tau_bottom = max(taus[2], taus[3])
  echo "direction $direction: tracking time constants $&tau_top s (top plates), $&tau_bottom s (bottom plates)"

  * keep the direction's figures
  set held_end_$direction = "$&held_end"
  set held_fresh_$direction = "$&held_fresh"
  set lows_$direction = "$&low_p $&low_n $&low_t"
  set highs_$direction = "$&high_p $&high_n $&high_t"
  set taus_$direction = "$&tau_top $&tau_bottom"
  set lsb = "$&lsb"
  let next = $direction + 1
  set direction = "$&next"
end

if $failed = 0
  * one LSB at the top plates from the two fresh samples, 2.2 V apart at the input
  let gain = ($held_fresh_0 - $held_fresh_1) / 2.2
  let lsb_top = gain * $lsb
  let error_up = ($held_end_0 - $held_fresh_0) / lsb_top
  let error_down = ($held_end_1 - $held_fresh_1) / lsb_top
  let track_error_lsb = max(abs(error_up), abs(error_down))
  echo "step up: $&error_up LSB, step down: $&error_down LSB against a fresh 500 ns phase"

  compose lows values $lows_0 $lows_1
  compose highs values $highs_0 $highs_1
  compose taus values $taus_0 $taus_1
  let gate_p_min_v = min(lows[0], lows[3])
  let gate_n_min_v = min(lows[1], lows[4])
  let top_gate_min_v = min(lows[2], lows[5])
  let gate_p_max_v = max(highs[0], highs[3])
  let gate_n_max_v = max(highs[1], highs[4])
  let top_gate_max_v = max(highs[2], highs[5])
  let boost_min_v = vecmin(lows)
  let boost_max_v = vecmax(highs)
  let top_tau_ns = max(taus[0], taus[2]) * 1e9
  let bottom_tau_ns = max(taus[1], taus[3]) * 1e9
  let refresh_first_us = min($first_0, $first_1)
  let refresh_period_us = min($period_0, $period_1)
  let refresh_width_ns = min($width_0, $width_1)
  let refresh_busy_ns = max($busy_0, $busy_1)
  let end_gate_v = $end_gate_gmin12
  let end_gate_low_gmin_v = $end_gate_gmin14

  print end_gate_v end_gate_low_gmin_v
  print refresh_first_us refresh_period_us refresh_width_ns refresh_busy_ns
  print gate_p_min_v gate_n_min_v top_gate_min_v gate_p_max_v gate_n_max_v top_gate_max_v
  print boost_min_v boost_max_v top_tau_ns bottom_tau_ns track_error_lsb
end
.endc

.end
