* kei-split transfer, 16 levels and zero input

.include converter.inc

* clock high (tracking) while VCM settles, then 1 MHz from 12 us
VCLK CLKS 0 pwl(
+ 0u 0 1.2u 0 1.201u {vdd} 12.5u {vdd} 12.501u 0 13u 0
+ 13.001u {vdd} 13.5u {vdd} 13.501u 0 14u 0 14.001u {vdd} 14.5u {vdd}
+ 14.501u 0 15u 0 15.001u {vdd} 15.5u {vdd} 15.501u 0 16u 0
+ 16.001u {vdd} 16.5u {vdd} 16.501u 0 17u 0 17.001u {vdd} 17.5u {vdd}
+ 17.501u 0 18u 0 18.001u {vdd} 18.5u {vdd} 18.501u 0 19u 0
+ 19.001u {vdd} 19.5u {vdd} 19.501u 0 20u 0 20.001u {vdd} 20.5u {vdd}
+ 20.501u 0 21u 0 21.001u {vdd} 21.5u {vdd} 21.501u 0 22u 0
+ 22.001u {vdd} 22.5u {vdd} 22.501u 0 23u 0 23.001u {vdd} 23.5u {vdd}
+ 23.501u 0 24u 0 24.001u {vdd} 24.5u {vdd} 24.501u 0 25u 0
+ 25.001u {vdd} 25.5u {vdd} 25.501u 0 26u 0 26.001u {vdd} 26.5u {vdd}
+ 26.501u 0 27u 0 27.001u {vdd} 27.5u {vdd} 27.501u 0 28u 0
+ 28.001u {vdd} 28.5u {vdd} 28.501u 0 29u 0 29.001u {vdd})

* differential input at 0.6 V common mode; level k is held from the clock rise before its hold edge
VINPS INPS 0 pwl(
+ 0n 0.050000 13005n 0.050000 13025n 0.123333 14005n 0.123333
+ 14025n 0.196667 15005n 0.196667 15025n 0.270000 16005n 0.270000
+ 16025n 0.343333 17005n 0.343333 17025n 0.416667 18005n 0.416667
+ 18025n 0.490000 19005n 0.490000 19025n 0.563333 20005n 0.563333
+ 20025n 0.636667 21005n 0.636667 21025n 0.710000 22005n 0.710000
+ 22025n 0.783333 23005n 0.783333 23025n 0.856667 24005n 0.856667
+ 24025n 0.930000 25005n 0.930000 25025n 1.003333 26005n 1.003333
+ 26025n 1.076667 27005n 1.076667 27025n 1.150000 28005n 1.150000
+ 28025n 0.600000)
VINNS INNS 0 pwl(
+ 0n 1.150000 13005n 1.150000 13025n 1.076667 14005n 1.076667
+ 14025n 1.003333 15005n 1.003333 15025n 0.930000 16005n 0.930000
+ 16025n 0.856667 17005n 0.856667 17025n 0.783333 18005n 0.783333
+ 18025n 0.710000 19005n 0.710000 19025n 0.636667 20005n 0.636667
+ 20025n 0.563333 21005n 0.563333 21025n 0.490000 22005n 0.490000
+ 22025n 0.416667 23005n 0.416667 23025n 0.343333 24005n 0.343333
+ 24025n 0.270000 25005n 0.270000 25025n 0.196667 26005n 0.196667
+ 26025n 0.123333 27005n 0.123333 27025n 0.050000 28005n 0.050000
+ 28025n 0.600000)

.options klu

.control
set num_threads=1
save v(halfvdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.xdac.lp) v(xdut.xdac.ln)
tran 1n 29.2u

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
    let vd = -1.1 + 2.2 * k / 15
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
