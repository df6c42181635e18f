* kei-split supply current

.include converter.inc
.include clock17.inc

* four levels across the range
VINPS INPS 0 pwl(
+ 0n 0.750000 14005n 0.750000 14025n 0.250000 15005n 0.250000
+ 15025n 1.050000 16005n 1.050000 16025n 0.550000)
VINNS INNS 0 pwl(
+ 0n 0.450000 14005n 0.450000 14025n 0.950000 15005n 0.950000
+ 15025n 0.150000 16005n 0.150000 16025n 0.650000)

* Gear integration, because the trapezoidal rule rings on the floating top plates at the 1 ns step and
* moved codes by up to 2.5 LSB between two runs of one deck
.options klu method=gear

.control
set num_threads=1
save i(vsup) i(vsupd) i(vrefs)
tran 1n 17.2u

* average the supply currents over whole clock periods; the idle current is read while the clock
* of clock17.inc holds the converter tracking, before its first hold edge at 12.5 us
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
