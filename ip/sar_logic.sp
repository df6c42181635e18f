* SAR logic co-simulation

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* READY to trial code takes 3.0 ns at tt: 0.513 ns in the receiver, 2.13 ns of clock tree and clock to Q,
* 0.15 ns to the half swing of the 0.307 ns output edge, and 0.2 ns in the buffer and its wire.
* Keep these delays off round multiples of a time step. An event that lands within rounding of an
* analog time point stops ngspice with "timestep too small" (seen with 0.5 ns and 2.0 ns at 0.02 ns steps).
.subckt sar_logic VDD VSS RST_N CLK TRACK READY DOUT VALID DONE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T9 T8 T7 T6 T5 T4 T3 T2 T1 T0

* Sense the inputs
asense [RST_N CLK TRACK READY DOUT] [rst_n_d clk_d track_d ready_d dout_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.513n fall_delay=0.513n

* Run the loop and output register
* signoff replaces $ROOT with the project's root, in included files too.
alogic [rst_n_d clk_d track_d ready_d dout_d]
+ [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] logic
.model logic d_cosim simulation="$ROOT/build/rtl/kei_split_cosim.so" delay=2.13n

* Drive the buffers
adrive [valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [valid_a code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a
+ done_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.307n t_fall=0.307n

* Output buffers
xvalid valid_a VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xcode9 code9_a VSS VSS VDD VDD CODE9 sky130_fd_sc_hd__buf_2
xcode8 code8_a VSS VSS VDD VDD CODE8 sky130_fd_sc_hd__buf_2
xcode7 code7_a VSS VSS VDD VDD CODE7 sky130_fd_sc_hd__buf_2
xcode6 code6_a VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_2
xcode5 code5_a VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xcode4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xcode3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xcode2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xt9 t9_a VSS VSS VDD VDD T9 sky130_fd_sc_hd__buf_2
xt8 t8_a VSS VSS VDD VDD T8 sky130_fd_sc_hd__buf_2
xt7 t7_a VSS VSS VDD VDD T7 sky130_fd_sc_hd__buf_2
xt6 t6_a VSS VSS VDD VDD T6 sky130_fd_sc_hd__buf_2
xt5 t5_a VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_2
xt4 t4_a VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_2
xt3 t3_a VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xt2 t2_a VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xt1 t1_a VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xt0 t0_a VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2

* Trial code wires to the drivers, about 100 um each
cwire9 T9 VSS 15f
cwire8 T8 VSS 15f
cwire7 T7 VSS 15f
cwire6 T6 VSS 15f
cwire5 T5 VSS 15f
cwire4 T4 VSS 15f
cwire3 T3 VSS 15f
cwire2 T2 VSS 15f
cwire1 T1 VSS 15f
cwire0 T0 VSS 15f
.ends
