# Weights post script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts weights.tcl]
set cases [file join $root tests cases weights]
set failures 0

set result_figures {dnl_lsb inl_lsb}
source [file join $root tests harness.tcl]

# Compare the named figures, and the signed worst DNL with its code
proc expect_weights {name file expected worst} {
    global cases
    lassign [run_script [list [file join $cases $file]]] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    foreach {key value} $expected {
        set got [figure $output $key]
        if {$got eq "" || abs($got - $value) > 0.0002} {
            lappend problems "$key '$got', expected $value"
        }
    }
    if {$worst ne ""} {
        lassign $worst value code
        if {![regexp {worst DNL (\S+) LSB entering code (\d+)} $output -> got got_code]
                || abs($got - $value) > 0.0002 || $got_code != $code} {
            lappend problems "worst DNL not $value at code $code"
        }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

puts "test_weights: known answers"
expect_weights "ideal binary steps of 2 mV" ideal.txt \
    {lsb_mv 2.0 weight_9 1.0 weight_4 1.0 weight_0 1.0 dnl_lsb 0.0 inl_lsb 0.0} ""
expect_weights "MSB one LSB short, bits in rising order" short_msb.txt \
    {lsb_mv 0.999022 weight_9 0.999023 weight_0 1.000978 dnl_lsb 1.0000 inl_lsb 0.5000} {-1.0000 512}
expect_weights "worst last and positive" dnl_worst_last_positive.txt \
    {dnl_lsb 2.9961 inl_lsb 1.4980} {+2.9961 512}
expect_weights "worst last and negative" dnl_worst_last_negative.txt \
    {dnl_lsb 4.0059 inl_lsb 2.0029} {-4.0059 512}
expect_weights "worst first and positive" dnl_worst_first_positive.txt \
    {weight_0 0.501717 weight_8 0.991674 dnl_lsb 3.5154} {+3.5154 512}
expect_weights "worst first and negative" dnl_worst_first_negative.txt \
    {weight_0 1.498535 dnl_lsb 1.0000} {-1.0000 512}

puts "test_weights: post script from SIGNOFF_DIR"
set env(SIGNOFF_DIR) [file join $cases post]
lassign [run_script {}] status output
report "steps.txt in SIGNOFF_DIR" \
    [expr {$status == 0 && [figure $output dnl_lsb] eq "1.0000" && [figure $output inl_lsb] eq "0.5000"}] \
    "exit status $status, output: $output"
unset env(SIGNOFF_DIR)
expect_failure "no file and no SIGNOFF_DIR" {} "SIGNOFF_DIR"

puts "test_weights: inputs that must fail"
expect_failure "missing file" [list [file join $cases no_such_file.txt]] "cannot read"
expect_failure "two files" [list [file join $cases ideal.txt] [file join $cases short_msb.txt]] "usage"
foreach {file message} {
    missing_bit.txt     "no step for bit 0"
    repeated_bit.txt    "bit 3 appears twice"
    garbled_step.txt    "expected a bit from 0 to 9"
    garbled_fields.txt  "expected 'bit step_mv'"
    negative_step.txt   "not positive"
    bit_range.txt       "expected a bit from 0 to 9"
    empty.txt           "no step for bit 0"
} {
    expect_failure $file [list [file join $cases $file]] $message
}

finish test_weights
