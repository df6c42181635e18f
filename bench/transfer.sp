* kei-split transfer, 16 levels and zero input

.include ../ip/bias.sp
.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/split_dac.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp
.include ../ip/sar_logic.sp
.include ../ip/kei_split.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through their source impedances
VSUP SUP 0 pwl(0 0 1u {vdd})
RSUP SUP VDD 1
VREFS REFS 0 pwl(0 0 1u {vref})
RREFS REFS VREF 20

* clock and reset
VCLK CLKS 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
RCLK CLKS CLK 50
VRST RSTS 0 pwl(0 0 1.5u 0 1.51u {vdd})
RRST RSTS RST_N 1k

* differential input at 0.6 V common mode; level k is held from the clock rise before its hold edge
VINPS INPS 0 pwl(
+ 0n 0.050000 3005n 0.050000 3025n 0.123333 4005n 0.123333
+ 4025n 0.196667 5005n 0.196667 5025n 0.270000 6005n 0.270000
+ 6025n 0.343333 7005n 0.343333 7025n 0.416667 8005n 0.416667
+ 8025n 0.490000 9005n 0.490000 9025n 0.563333 10005n 0.563333
+ 10025n 0.636667 11005n 0.636667 11025n 0.710000 12005n 0.710000
+ 12025n 0.783333 13005n 0.783333 13025n 0.856667 14005n 0.856667
+ 14025n 0.930000 15005n 0.930000 15025n 1.003333 16005n 1.003333
+ 16025n 1.076667 17005n 1.076667 17025n 1.150000 18005n 1.150000
+ 18025n 0.600000)
RINP INPS VINP 100
VINNS INNS 0 pwl(
+ 0n 1.150000 3005n 1.150000 3025n 1.076667 4005n 1.076667
+ 4025n 1.003333 5005n 1.003333 5025n 0.930000 6005n 0.930000
+ 6025n 0.856667 7005n 0.856667 7025n 0.783333 8005n 0.783333
+ 8025n 0.710000 9005n 0.710000 9025n 0.636667 10005n 0.636667
+ 10025n 0.563333 11005n 0.563333 11025n 0.490000 12005n 0.490000
+ 12025n 0.416667 13005n 0.416667 13025n 0.343333 14005n 0.343333
+ 14025n 0.270000 15005n 0.270000 15025n 0.196667 16005n 0.196667
+ 16025n 0.123333 17005n 0.123333 17025n 0.050000 18005n 0.050000
+ 18025n 0.600000)
RINN INNS VINN 100

XDUT VDD 0 VREF VINP VINN CLK RST_N
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID kei_split

* output pins drive a pad-side load
CL9 CODE9 0 20f
CL8 CODE8 0 20f
CL7 CODE7 0 20f
CL6 CODE6 0 20f
CL5 CODE5 0 20f
CL4 CODE4 0 20f
CL3 CODE3 0 20f
CL2 CODE2 0 20f
CL1 CODE1 0 20f
CL0 CODE0 0 20f
CLV VALID 0 20f

.control
set num_threads=1
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xdut.xdac.lp) v(xdut.xdac.ln)
tran 1n 19.2u

* read each code 100 ns after the clock rise that ends its conversion
let half = vdd / 2
let invalid = 0
echo "# differential input (V) and code" > levels.txt
let k = 0
while k lt 17
  let tread = 3.1u + k * 1u
  let code = 0
  let bit = 0
  while bit lt 10
    meas tran level find v(code$&bit) at=$&tread
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  meas tran valid find v(valid) at=$&tread
  let invalid = invalid + (valid lt half)
  if k lt 16
    let vd = -1.1 + 2.2 * k / 15
    echo "$&vd $&code" >> levels.txt
  else
    echo "zero_code = $&code"
  end
  let k = k + 1
end
echo "invalid_codes = $&invalid"

* LSB node range over the conversions
meas tran lp_min min v(xdut.xdac.lp) from=2u to=19u
meas tran ln_min min v(xdut.xdac.ln) from=2u to=19u
meas tran lp_max max v(xdut.xdac.lp) from=2u to=19u
meas tran ln_max max v(xdut.xdac.ln) from=2u to=19u
let lsb_min = min(lp_min, ln_min)
let lsb_max = max(lp_max, ln_max)
echo "lsb_node_min_v = $&lsb_min"
echo "lsb_node_max_v = $&lsb_max"
.endc

.end
