# Loop library under d_cosim

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set library build/rtl/kei_split_cosim.so
if {![file exists $library]} {
    puts "test_cosim: FAIL, $library is missing (make rtl builds it)"
    exit 1
}

# Time, trial, DONE, code, VALID at each check point of tests/cases/cosim.cir
set expected {
    150n   0 0   0 0
    250n 512 0   0 0
    420n 717 1   0 0
    452n 717 1 717 1
    470n 512 0 717 1
    510n 512 0   0 0
}
set about {
    150n "idle after CLK with no reset edge yet"
    250n "loop reset by TRACK"
    420n "717 converted"
    452n "717 captured at the CLK rise"
    470n "code held while TRACK resets the loop"
    510n "register reset by RST_N"
}

puts "test_cosim: running ngspice on tests/cases/cosim.cir"
if {[catch {exec ngspice -b tests/cases/cosim.cir 2>@1} output]} {
    puts "test_cosim: FAIL, ngspice stopped: $output"
    exit 1
}

# Compare every check point
set failures 0
foreach {when trial done code valid} $expected {
    set pattern "^at $when: trial (\\d+) done (\\d) code (\\d+) valid (\\d)\$"
    if {![regexp -line $pattern $output -> got_trial got_done got_code got_valid]} {
        puts "  FAIL  $when: no result printed"
        incr failures
        continue
    }
    set got [list $got_trial $got_done $got_code $got_valid]
    if {$got ne [list $trial $done $code $valid]} {
        puts "  FAIL  $when: trial, DONE, code, VALID are $got, expected $trial $done $code $valid"
        incr failures
    } else {
        puts "  ok    $when: [dict get $about $when]"
    }
}

if {$failures > 0} {
    puts "test_cosim: $failures failed"
    exit 1
}
puts "test_cosim: passed"
