Loop library under d_cosim

* Stimulus
* RST_N stays high from the start, so the loop sees no reset edge before TRACK rises at 200 ns.
vrst rst_n 0 pwl(0 1.8 500n 1.8 500.1n 0)
vclk clk 0 pwl(0 0 100n 0 100.1n 1.8 350n 1.8 350.1n 0 450n 0 450.1n 1.8)
vtrack track 0 pwl(0 0 200n 0 200.1n 1.8 300n 1.8 300.1n 0 455n 0 455.1n 1.8)
vready ready 0 pulse(0 1.8 310n 0.1n 0.1n 4n 10n 10)
* decisions for 717 (1011001101), each set 5 ns before its strobe
vdout dout 0 pwl(0 0 305n 0 305.1n 1.8 315n 1.8 315.1n 0 325n 0 325.1n 1.8
+ 345n 1.8 345.1n 0 365n 0 365.1n 1.8 385n 1.8 385.1n 0 395n 0 395.1n 1.8)

* Loop
asense [rst_n clk track ready dout] [rst_n_d clk_d track_d ready_d dout_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n
alogic [rst_n_d clk_d track_d ready_d dout_d]
+ [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] logic
.model logic d_cosim simulation="build/rtl/kei_split_cosim.so" delay=1n
adrive [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n

.control
set num_threads=1
tran 0.1n 520n

* Decode the outputs at each check point
foreach when 150n 250n 420n 452n 470n 510n
  let trial = 0
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    meas tran vt find v(t$b) at=$when
    meas tran vc find v(code$b) at=$when
    let trial = trial*2 + (vt gt 0.9)
    let code = code*2 + (vc gt 0.9)
  end
  meas tran vd find v(done) at=$when
  meas tran vv find v(valid) at=$when
  let done_bit = vd gt 0.9
  let valid_bit = vv gt 0.9
  echo "at $when: trial $&trial done $&done_bit code $&code valid $&valid_bit"
end
.endc
.end
