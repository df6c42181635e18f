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

* clock high (tracking) from 1.2 us while VCM settles, then 1 MHz with its first hold edge at 12.5 us, for
* 17 conversions; each bench stops after the conversions it needs. The edges are listed: with a repeating
* r= source the transistor benches ran about 25 to 80 percent longer in two CI runs.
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
