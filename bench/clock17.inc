* kei-split bench clock, 17 conversions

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
