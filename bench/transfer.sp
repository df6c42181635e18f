* kei-split transfer, 16 levels and zero input

.include converter.inc
.include clock17.inc

* differential input at 0.6 V common mode
* Convert the levels in the order 0, 8, 1, 9, ... 7, 15 and then 0 V, so that every conversion follows a step
* of at least 1.03 V, the first one a step from level 8. Each level is applied 475 ns before its hold edge.
VINPS INPS 0 pwl(
+ 0n 0.636667 12005n 0.636667 12025n 0.050000 13005n 0.050000
+ 13025n 0.636667 14005n 0.636667 14025n 0.123333 15005n 0.123333
+ 15025n 0.710000 16005n 0.710000 16025n 0.196667 17005n 0.196667
+ 17025n 0.783333 18005n 0.783333 18025n 0.270000 19005n 0.270000
+ 19025n 0.856667 20005n 0.856667 20025n 0.343333 21005n 0.343333
+ 21025n 0.930000 22005n 0.930000 22025n 0.416667 23005n 0.416667
+ 23025n 1.003333 24005n 1.003333 24025n 0.490000 25005n 0.490000
+ 25025n 1.076667 26005n 1.076667 26025n 0.563333 27005n 0.563333
+ 27025n 1.150000 28005n 1.150000 28025n 0.600000)
VINNS INNS 0 pwl(
+ 0n 0.563333 12005n 0.563333 12025n 1.150000 13005n 1.150000
+ 13025n 0.563333 14005n 0.563333 14025n 1.076667 15005n 1.076667
+ 15025n 0.490000 16005n 0.490000 16025n 1.003333 17005n 1.003333
+ 17025n 0.416667 18005n 0.416667 18025n 0.930000 19005n 0.930000
+ 19025n 0.343333 20005n 0.343333 20025n 0.856667 21005n 0.856667
+ 21025n 0.270000 22005n 0.270000 22025n 0.783333 23005n 0.783333
+ 23025n 0.196667 24005n 0.196667 24025n 0.710000 25005n 0.710000
+ 25025n 0.123333 26005n 0.123333 26025n 0.636667 27005n 0.636667
+ 27025n 0.050000 28005n 0.050000 28025n 0.600000)

* Gear integration, because the trapezoidal rule rings on the floating top plates at the 1 ns step and
* moved codes by up to 2.5 LSB between two runs of one deck
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.xdac.lp) v(xdut.xdac.ln) v(xdut.topp) v(xdut.topn) v(clk)
tran 1n 29.2u

* keep the top plates for the datasheet's conversion plot
wrdata top_plates.txt v(clk) v(xdut.topp) v(xdut.topn)

* read each code 100 ns after the clock rise that ends its conversion
let half = v(halfvdd)[0]
let invalid = 0
echo "# differential input (V) and code" > levels.txt
let k = 0
while k lt 17
  let tread = 13.1u + k * 1u
  let code = 0
  let bit = 0
  while bit lt 10
    meas tran level find v(code$&bit) at=$&tread
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  meas tran flag find v(valid) at=$&tread
  let invalid = invalid + (flag lt half)
  if k lt 16
    let index = floor(k / 2) + 8 * (k - 2 * floor(k / 2))
    let vd = -1.1 + 2.2 * index / 15
    echo "$&vd $&code" >> levels.txt
  else
    echo "zero_code = $&code"
  end
  let k = k + 1
end
echo "invalid_codes = $&invalid"

* LSB node range while the reset switches are open, from each hold edge to the next clock rise
let lsb_min = 10
let lsb_max = -10
let k = 0
while k lt 17
  let from = 12.502u + k * 1u
  let to = 13u + k * 1u
  meas tran lp_low min v(xdut.xdac.lp) from=$&from to=$&to
  meas tran ln_low min v(xdut.xdac.ln) from=$&from to=$&to
  meas tran lp_high max v(xdut.xdac.lp) from=$&from to=$&to
  meas tran ln_high max v(xdut.xdac.ln) from=$&from to=$&to
  let lsb_min = min(lsb_min, min(lp_low, ln_low))
  let lsb_max = max(lsb_max, max(lp_high, ln_high))
  let k = k + 1
end
echo "lsb_node_min_v = $&lsb_min"
echo "lsb_node_max_v = $&lsb_max"

* record the run time for the CI log
rusage totalcputime
.endc

.end
