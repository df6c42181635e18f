# Flow figure helper tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
set failures 0
source [file join $root flow figures.tcl]
source [file join $root tests harness.tcl]

# Make a stand-in for an OpenSTA path end with a slack and an arrival in seconds
set paths 0
proc path_end {slack arrival} {
    global paths
    set name path_end[incr paths]
    proc $name {method} [format {return [dict get {slack %s data_arrival_time %s} $method]} $slack $arrival]
    return $name
}

proc expect_value {name command expected} {
    if {[catch {uplevel #0 $command} got]} {
        report $name 0 "error: $got"
    } else {
        report $name [expr {abs($got - $expected) < 1e-9}] "got $got, expected $expected"
    }
}

proc expect_error {name command message} {
    set failed [catch {uplevel #0 $command} got]
    report $name [expr {$failed && [string match *$message* $got]}] "got '$got'"
}

proc read_case {file} {
    global cases
    set channel [open [file join $cases $file] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "test_flow_figures: worst slack and latest arrival"
set early [path_end 0.3e-9 2.1e-9]
set worst [path_end -0.12e-9 2.7e-9]
set late [path_end 0.25e-9 2.4e-9]
expect_value "worst slack last" [list worst_slack [list $early $late $worst]] -0.12
expect_value "worst slack first" [list worst_slack [list $worst $late $early]] -0.12
expect_value "latest arrival last" [list latest_arrival [list $early $late $worst]] 2.7
expect_value "latest arrival first" [list latest_arrival [list $worst $early $late]] 2.7
expect_value "one path" [list worst_slack [list $late]] 0.25
expect_error "no slack paths" {worst_slack {}} "no timing paths"
expect_error "no arrival paths" {latest_arrival {}} "no timing paths"

puts "test_flow_figures: route violations"
expect_value "final count after the iterations" [list route_violations [read_case route_final_last.json]] 2
expect_value "final count before the iterations" [list route_violations [read_case route_final_first.json]] 7
expect_error "no final count" [list route_violations [read_case route_missing.json]] "0 violation counts"
expect_error "count that is not a number" [list route_violations [read_case route_garbled.json]] "not a count"
expect_error "two final counts" [list route_violations [read_case route_twice.json]] "2 violation counts"
expect_error "empty metrics" {route_violations ""} "0 violation counts"

if {$failures > 0} {
    puts "test_flow_figures: $failures failed"
    exit 1
}
puts "test_flow_figures: passed"
