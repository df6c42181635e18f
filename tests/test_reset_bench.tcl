# Reset bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts reset_bench.tcl]
set cases [file join $root tests cases reset]
set failures 0
set env(SIGNOFF_DIR) [file join $root build tests reset_bench]

set result_figures {unknown_outputs}
source [file join $root tests harness.tcl]

# Expect the script to pass and print the count
proc expect_count {name arguments expected} {
    lassign [run_script $arguments] status output
    set got [figure $output unknown_outputs]
    report $name [expr {$status == 0 && $got eq $expected}] \
        "exit status $status, unknown_outputs '$got', expected $expected: $output"
}

puts "test_reset_bench: known answers"
expect_count "the project's testbench on the logic" {} 0
expect_count "every output at power-up" [list [file join $cases reset_power_up.sv]] 22
expect_count "three unknown and two undriven bits" [list [file join $cases reset_forced.sv]] 5

puts "test_reset_bench: inputs that must fail"
expect_failure "no figure" [list [file join $cases reset_silent.sv]] "found 0"
expect_failure "figure printed twice" [list [file join $cases reset_twice.sv]] "found 2"
expect_failure "unknown count" [list [file join $cases reset_garbled.sv]] "not a count"
expect_failure "error after the figure" [list [file join $cases reset_fatal.sv]] "vvp stopped"
expect_failure "testbench that does not compile" [list [file join $cases reset_syntax.sv]] "did not compile"
expect_failure "missing testbench" [list [file join $cases no_such_file.sv]] "cannot read"
expect_failure "two testbenches" [list [file join $cases reset_silent.sv] [file join $cases reset_twice.sv]] "usage"

finish test_reset_bench
