# Sampler fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sampler_fit.tcl]
set cases [file join $root tests cases]
set failures 0

set result_figures {held_error_lsb}
source [file join $root tests harness.tcl]

# Worst third-harmonic residual of the sample set that tests/cases holds: 13 samples 1 us apart from
# 0.9 us, at 6/13 MHz. The harmonic falls in another bin of the 13, so the fit leaves it whole.
proc harmonic_worst {harmonic_lsb delay} {
    set omega [expr {2 * acos(-1) * 6e6 / 13}]
    set worst 0.0
    for {set k 0} {$k < 13} {incr k} {
        set time [expr {($k + 0.9) * 1e-6}]
        set value [expr {abs($harmonic_lsb * sin(3 * $omega * ($time - $delay)))}]
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc expect_fit {name arguments error_lsb delay_ns gain} {
    lassign [run_script $arguments] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    set value [figure $output held_error_lsb]
    if {$value eq "" || abs($value - $error_lsb) > 0.001} {
        lappend problems "held_error_lsb '$value', expected [format %.4f $error_lsb]"
    }
    set value [figure $output fit_delay_ns]
    if {$value eq "" || abs($value - $delay_ns) > 0.001} {
        lappend problems "fit_delay_ns '$value', expected $delay_ns"
    }
    set value [figure $output fit_gain]
    if {$value eq "" || abs($value - $gain) > 0.0001} {
        lappend problems "fit_gain '$value', expected $gain"
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

puts "test_sampler_fit: known answers"
expect_fit "2 LSB third harmonic, 0.5 ns late, falling gain" [list [file join $cases sampler_harmonic.txt]] \
    [harmonic_worst 2.0 0.5e-9] 0.5 1.0
expect_fit "-3 LSB third harmonic in reversed order" [list [file join $cases sampler_reversed.txt]] \
    [harmonic_worst 3.0 0.5e-9] 0.5 1.0
expect_fit "clean sine 0.8 ns early, rising gain" [list [file join $cases sampler_clean.txt]] 0.0 -0.8 1.0

puts "test_sampler_fit: post script from SIGNOFF_DIR"
set env(SIGNOFF_DIR) [file join $cases sampler_post]
expect_fit "samples.txt in SIGNOFF_DIR" {} [harmonic_worst 2.0 0.5e-9] 0.5 1.0
unset env(SIGNOFF_DIR)
expect_failure "no file and no SIGNOFF_DIR" {} "SIGNOFF_DIR"

puts "test_sampler_fit: inputs that must fail"
expect_failure "missing file" [list [file join $cases no_such_file.txt]] "cannot read"
expect_failure "two files" [list [file join $cases sampler_clean.txt] [file join $cases sampler_harmonic.txt]] "usage"
foreach {file message} {
    sampler_no_end.txt       "no end line"
    sampler_no_settings.txt  "does not give lsb_v"
    sampler_garbled.txt      "is not a number"
    sampler_unknown.txt      "unknown line"
    sampler_one_level.txt    "at least 2"
    sampler_few.txt          "at least 6"
    sampler_flat.txt         "too small"
    sampler_off_code.txt     "more than 32 LSB"
    empty.txt                "no end line"
} {
    expect_failure $file [list [file join $cases $file]] $message
}

finish test_sampler_fit
