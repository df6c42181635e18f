* kei-split supply current

.include converter.inc

* clock high (tracking) from 1.2 us for the idle current while VCM settles, then 1 MHz from 12 us
VCLK CLKS 0 pwl(
+ 0u 0 1.2u 0 1.201u {vdd} 12.5u {vdd} 12.501u 0 13u 0
+ 13.001u {vdd} 13.5u {vdd} 13.501u 0 14u 0 14.001u {vdd} 14.5u {vdd}
+ 14.501u 0 15u 0 15.001u {vdd} 15.5u {vdd} 15.501u 0 16u 0
+ 16.001u {vdd} 16.5u {vdd} 16.501u 0 17u 0 17.001u {vdd})

* four levels across the range
VINPS INPS 0 pwl(
+ 0n 0.750000 14005n 0.750000 14025n 0.250000 15005n 0.250000
+ 15025n 1.050000 16005n 1.050000 16025n 0.550000)
VINNS INNS 0 pwl(
+ 0n 0.450000 14005n 0.450000 14025n 0.950000 15005n 0.950000
+ 15025n 0.150000 16005n 0.150000 16025n 0.650000)

.options klu

.control
set num_threads=1
save i(vsup) i(vsupd) i(vrefs)
tran 1n 17.2u

* average the supply currents over whole clock periods
meas tran idle avg i(vsup) from=10u to=12u
meas tran converting avg i(vsup) from=13u to=17u
meas tran reference avg i(vrefs) from=13u to=17u
meas tran logic avg i(vsupd) from=13u to=17u
let idle_ua = -idle * 1e6
let idd_ua = -converting * 1e6
let iref_ua = -reference * 1e6
let logic_ua = -logic * 1e6
echo "idle_ua = $&idle_ua"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "logic_buffers_ua = $&logic_ua"

* record the run time for the CI log
rusage totalcputime
.endc

.end
