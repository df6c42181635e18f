# Sine fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sine_fit.tcl]
set cases [file join $root tests cases sine]
set failures 0

set result_figures {max_error_lsb rms_error_lsb sndr_db}
source [file join $root tests harness.tcl]

# Compare each named figure with its known value
proc expect_figures {name file expected} {
    global cases
    lassign [run_script [list [file join $cases $file]]] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    foreach {figure_name value tolerance} $expected {
        set got [figure $output $figure_name]
        if {$got eq "" || abs($got - $value) > $tolerance} {
            lappend problems "$figure_name '$got', expected $value"
        }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

# The ideal record's SNDR and errors, and the SNDR of each fitted sine quantised again by an ideal 10-bit
# quantiser, come from an independent least-squares fit of the same 64 codes.
# Moving one code by d moves its own error by d (1 - 3/64), because each of the fit's three columns
# spreads 1/64 or 2/64 of it over the coherent record.
puts "test_sine_fit: known answers"
expect_figures "ideal 10-bit sine, 31 cycles in 64" ideal.txt {
    sndr_db 62.36 0.01 rms_error_lsb 0.2606 0.0005 max_error_lsb 0.507 0.001
    worst_conversion 20 0 outliers 0 0 amplitude_lsb 483.273 0.001 ideal_sndr_db 62.51 0.01
}
expect_figures "conversion 20 moved 8 codes up" moved_up.txt {
    worst_conversion 20 0 worst_error_lsb 7.118 0.001 outliers 1 0 sndr_db 51.15 0.01
    ideal_sndr_db 62.17 0.01 sndr_loss_db 11.01 0.02
}
expect_figures "conversion 41 moved 8 codes down" moved_down.txt {
    worst_conversion 41 0 worst_error_lsb -7.767 0.001 outliers 1 0 sndr_db 50.44 0.01
    ideal_sndr_db 61.90 0.01 sndr_loss_db 11.47 0.02
}

puts "test_sine_fit: inputs that must fail"
expect_failure "missing file" [list [file join $cases absent.txt]] "missing"
expect_failure "no arguments" {} "usage"
expect_failure "empty file" [list [file join $cases empty.txt]] "no cycles"
expect_failure "no end line" [list [file join $cases no_end.txt]] "no end line"
expect_failure "code in hexadecimal" [list [file join $cases garbled_code.txt]] "garbled"
expect_failure "no cycles" [list [file join $cases no_cycles.txt]] "no cycles"
expect_failure "conversion 30 missing" [list [file join $cases missing_conversion.txt]] "conversion 30 is missing"
expect_failure "conversion 9 not valid" [list [file join $cases not_valid.txt]] "conversion 9 was not valid"
expect_failure "code beyond 10 bits" [list [file join $cases code_high.txt]] "beyond 10 bits"

finish test_sine_fit
