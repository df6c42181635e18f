# Transfer fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts transfer_fit.tcl]
set cases [file join $root tests cases]
set failures 0

set result_figures {error_lsb}
source [file join $root tests harness.tcl]

# Read the residual printed for one input voltage
proc residual {output vin} {
    set wanted [format %+.6f $vin]
    foreach line [split $output \n] {
        if {[llength $line] == 4 && [lindex $line 0] eq $wanted} {
            return [lindex $line 3]
        }
    }
    return ""
}

proc expect_fit {name file error_lsb residuals zero_code} {
    global cases
    lassign [run_script [list [file join $cases $file]]] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    set value [figure $output error_lsb]
    if {$value eq "" || abs($value - $error_lsb) > 0.0015} {
        lappend problems "error_lsb '$value', expected $error_lsb"
    }
    foreach {vin expected} $residuals {
        set value [residual $output $vin]
        if {$value eq "" || abs($value - $expected) > 0.0015} {
            lappend problems "residual '$value' at $vin V, expected $expected"
        }
    }
    set value [figure $output zero_code]
    if {$value ne $zero_code} {
        lappend problems "zero_code '$value', expected '$zero_code'"
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

puts "test_transfer_fit: known answers"
expect_fit "bow of 3.4 LSB near -0.22 V" transfer_bow.txt 3.400 \
    {-1.1 0.0 -0.22 3.400 0.073333 3.2001 1.1 0.0} ""
expect_fit "bow in shuffled order" transfer_shuffled.txt 3.400 {-0.22 3.400} ""
expect_fit "uneven steps with a level at 0 V" transfer_zero.txt 0.7727 \
    {-0.25 0.2045 0.0 0.5 0.4 0.7727} 512
expect_fit "worst first and positive" worst_first_positive.txt 3.000 {-0.5 3.0 0.5 -2.0} 500
expect_fit "worst last and negative" worst_last_negative.txt 3.000 {-0.5 2.0 0.5 -3.0} 500
expect_fit "worst first and negative" worst_first_negative.txt 3.000 {-0.5 -3.0 0.5 2.0} 500
expect_fit "worst last and positive" worst_last_positive.txt 3.000 {-0.5 -2.0 0.5 3.0} 500

puts "test_transfer_fit: post script from SIGNOFF_DIR"
set env(SIGNOFF_DIR) [file join $cases post]
lassign [run_script {}] status output
report "levels.txt in SIGNOFF_DIR" \
    [expr {$status == 0 && [figure $output error_lsb] eq "3.000" && [figure $output zero_code] eq "500"}] \
    "exit status $status, output: $output"
unset env(SIGNOFF_DIR)
expect_failure "no file and no SIGNOFF_DIR" {} "SIGNOFF_DIR"

puts "test_transfer_fit: inputs that must fail"
expect_failure "missing file" [list [file join $cases no_such_file.txt]] "cannot read"
expect_failure "two files" [list [file join $cases transfer_bow.txt] [file join $cases transfer_zero.txt]] "usage"
foreach {file message} {
    garbled_word.txt      "expected a voltage"
    garbled_fields.txt    "expected 'vin_volts code'"
    garbled_unit.txt      "expected a voltage"
    code_range.txt        "expected a voltage"
    two_levels.txt        "at least 3"
    comments_only.txt     "at least 3"
    empty.txt             "at least 3"
    equal_endpoints.txt   "share one input"
    falling.txt           "is not above"
    flat.txt              "is not above"
} {
    expect_failure $file [list [file join $cases $file]] $message
}

finish test_transfer_fit
