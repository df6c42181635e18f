* kei-split conversions after 1 ms of tracking

.include converter.inc

* clock high (tracking) from 1.2 us for about 1 ms, then 17 conversions at 1 MHz with the first hold edge
* at 1012.5 us
VCLK CLKS 0 pwl(
+ 0u 0 1.2u 0 1.201u {vdd} 1012.5u {vdd} 1012.501u 0 1013u 0
+ 1013.001u {vdd} 1013.500u {vdd} 1013.501u 0 1014.000u 0
+ 1014.001u {vdd} 1014.500u {vdd} 1014.501u 0 1015.000u 0
+ 1015.001u {vdd} 1015.500u {vdd} 1015.501u 0 1016.000u 0
+ 1016.001u {vdd} 1016.500u {vdd} 1016.501u 0 1017.000u 0
+ 1017.001u {vdd} 1017.500u {vdd} 1017.501u 0 1018.000u 0
+ 1018.001u {vdd} 1018.500u {vdd} 1018.501u 0 1019.000u 0
+ 1019.001u {vdd} 1019.500u {vdd} 1019.501u 0 1020.000u 0
+ 1020.001u {vdd} 1020.500u {vdd} 1020.501u 0 1021.000u 0
+ 1021.001u {vdd} 1021.500u {vdd} 1021.501u 0 1022.000u 0
+ 1022.001u {vdd} 1022.500u {vdd} 1022.501u 0 1023.000u 0
+ 1023.001u {vdd} 1023.500u {vdd} 1023.501u 0 1024.000u 0
+ 1024.001u {vdd} 1024.500u {vdd} 1024.501u 0 1025.000u 0
+ 1025.001u {vdd} 1025.500u {vdd} 1025.501u 0 1026.000u 0
+ 1026.001u {vdd} 1026.500u {vdd} 1026.501u 0 1027.000u 0
+ 1027.001u {vdd} 1027.500u {vdd} 1027.501u 0 1028.000u 0
+ 1028.001u {vdd} 1028.500u {vdd} 1028.501u 0 1029.000u 0
+ 1029.001u {vdd})

* differential input at 0.6 V common mode, the transfer bench's levels and order 1 ms later
VINPS INPS 0 pwl(
+ 0n 0.636667 1012005n 0.636667 1012025n 0.050000 1013005n 0.050000
+ 1013025n 0.636667 1014005n 0.636667 1014025n 0.123333 1015005n 0.123333
+ 1015025n 0.710000 1016005n 0.710000 1016025n 0.196667 1017005n 0.196667
+ 1017025n 0.783333 1018005n 0.783333 1018025n 0.270000 1019005n 0.270000
+ 1019025n 0.856667 1020005n 0.856667 1020025n 0.343333 1021005n 0.343333
+ 1021025n 0.930000 1022005n 0.930000 1022025n 0.416667 1023005n 0.416667
+ 1023025n 1.003333 1024005n 1.003333 1024025n 0.490000 1025005n 0.490000
+ 1025025n 1.076667 1026005n 1.076667 1026025n 0.563333 1027005n 0.563333
+ 1027025n 1.150000 1028005n 1.150000 1028025n 0.600000)
VINNS INNS 0 pwl(
+ 0n 0.563333 1012005n 0.563333 1012025n 1.150000 1013005n 1.150000
+ 1013025n 0.563333 1014005n 0.563333 1014025n 1.076667 1015005n 1.076667
+ 1015025n 0.490000 1016005n 0.490000 1016025n 1.003333 1017005n 1.003333
+ 1017025n 0.416667 1018005n 0.416667 1018025n 0.930000 1019005n 0.930000
+ 1019025n 0.343333 1020005n 0.343333 1020025n 0.856667 1021005n 0.856667
+ 1021025n 0.270000 1022005n 0.270000 1022025n 0.783333 1023005n 0.783333
+ 1023025n 0.196667 1024005n 0.196667 1024025n 0.710000 1025005n 0.710000
+ 1025025n 0.123333 1026005n 0.123333 1026025n 0.636667 1027005n 0.636667
+ 1027025n 0.050000 1028005n 0.050000 1028025n 0.600000)

* Gear integration, because the trapezoidal rule rings on the floating top plates
.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.topg) v(xdut.vcm) v(xdut.gp) v(xdut.gn) v(vinp) v(vinn)
tran 1n 1029.2u
rusage totalcputime

* boost at the end of the long tracking phase, before the inputs move to the first level
let half = v(halfvdd)[0]
let over_t = v(xdut.topg) - v(xdut.vcm)
let over_p = v(xdut.gp) - v(vinp)
let over_n = v(xdut.gn) - v(vinn)
let gate_t = -10
let gate_p = -10
let gate_n = -10
meas tran gate_t find over_t at=1011.9u
meas tran gate_p find over_p at=1011.9u
meas tran gate_n find over_n at=1011.9u
if gate_t lt -5 or gate_p lt -5 or gate_n lt -5
  echo "the gates were not read at the end of the tracking phase"
  quit 1
end
echo "long_top_gate_v = $&gate_t"
echo "long_gate_p_v = $&gate_p"
echo "long_gate_n_v = $&gate_n"

* read each code 100 ns after the clock rise that ends its conversion
let invalid = 0
echo "# differential input (V) and code" > levels.txt
let k = 0
while k lt 17
  let tread = 1013.1u + k * 1u
  let code = 0
  let bit = 0
  while bit lt 10
    let level = -10
    meas tran level find v(code$&bit) at=$&tread
    if level lt -5
      echo "bit $&bit of conversion $&k was not read"
      quit 1
    end
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  let flag = -10
  meas tran flag find v(valid) at=$&tread
  let invalid = invalid + (flag lt half)
  if k lt 16
    let index = floor(k / 2) + 8 * (k - 2 * floor(k / 2))
    let vd = -1.1 + 2.2 * index / 15
    echo "$&vd $&code" >> levels.txt
    if k eq 0
      echo "long_first_code = $&code"
    end
  else
    echo "long_zero_code = $&code"
  end
  let k = k + 1
end
echo "long_invalid_codes = $&invalid"
.endc

.end
