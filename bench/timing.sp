* kei-split decision timing

.include converter.inc

* zero, both ends of the range and one LSB, one level a conversion
VINPS INPS 0 pwl(
+ 0n 0.600000 13005n 0.600000 13025n 1.150000 14005n 1.150000
+ 14025n 0.050000 15005n 0.050000 15025n 0.601172)
VINNS INNS 0 pwl(
+ 0n 0.600000 13005n 0.600000 13025n 0.050000 14005n 0.050000
+ 14025n 1.150000 15005n 1.150000 15025n 0.598828)

.options klu

.control
set num_threads=1
save v(halfvdd) v(clk) v(xdut.ready)
tran 1n 16.2u

* time each conversion from its hold edge at the clock pin to its tenth READY
let half = v(halfvdd)[0]
let worst = 0
let shortest = 1
let missing = 0
let j = 0
while j lt 4
  let start = 12.4u + j * 1u
  let hold = -1
  meas tran hold when v(clk)=$&half fall=1 td=$&start
  let previous = hold
  let n = 1
  while n le 10
    let ready = -1
    meas tran ready when v(xdut.ready)=$&half rise=$&n td=$&hold
    let missing = missing + (ready lt 0) + (hold lt 0)
    if n gt 1
      let shortest = min(shortest, ready - previous)
    end
    let previous = ready
    let n = n + 1
  end
  let worst = max(worst, ready - hold)
  let j = j + 1
end
let t_decide = worst * 1e9
let period = shortest * 1e9
echo "missing_decisions = $&missing"
if missing eq 0
  echo "t_decide_ns = $&t_decide"
  echo "ready_period_min_ns = $&period"
else
  echo "a conversion made fewer than ten decisions, so no time is printed"
end

* record the run time for the CI log
rusage totalcputime
.endc

.end
