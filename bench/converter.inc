* kei-split converter with its bench supplies and loads

.include ../ip/bias.sp
.include ../ip/refs.sp
.include ../ip/clkgen.sp
.include ../ip/drivers.sp
.include ../ip/sampler.sp
.include ../ip/split_dac.sp
.include ../ip/preamp.sp
.include ../ip/latch.sp
.include ../ip/sar_logic.sp
.include ../ip/kei_split.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through their source impedances; the logic has its own pin, so VSUP carries the analog current alone
VSUP SUP 0 pwl(0 0 1u {vdd})
RSUP SUP VDD 1
VSUPD SUPD 0 pwl(0 0 1u {vdd})
RSUPD SUPD VDDD 1
VREFS REFS 0 pwl(0 0 1u {vref})
RREFS REFS VREF 20

* half supply, the threshold at which the measurements read a logic level
VHALF HALFVDD 0 {vdd / 2}

* reset released after the supply ramp
VRST RSTS 0 pwl(0 0 1.5u 0 1.51u {vdd})
RRST RSTS RST_N 1k

RCLK CLKS CLK 50

* inputs through 100 ohm a side
RINP INPS VINP 100
RINN INNS VINN 100

XDUT VDD VDDD 0 VREF VINP VINN CLK RST_N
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
