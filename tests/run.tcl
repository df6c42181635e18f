# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/tests

# Run one command, echo its output as it comes, and return its exit status
proc run {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    while {[gets $channel line] >= 0} {
        puts "    $line"
    }
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        puts "    $message"
        return 1
    }
    return 0
}

set tests [lsort [concat [glob -nocomplain tests/test_*.tcl] [glob -nocomplain tests/test_*.sv]]]
if {[llength $tests] == 0} {
    puts "run: no tests found"
    exit 1
}

set failed {}
foreach test $tests {
    set name [file rootname [file tail $test]]
    puts "run: $name"
    switch -- [file extension $test] {
        .tcl {
            set status [run [list [info nameofexecutable] $test]]
        }
        .sv {
            # Compile with every RTL source and run the bench named after its file
            set image build/tests/$name.vvp
            set status [run [concat iverilog -g2012 -Wall -Wno-timescale -s $name -o $image \
                $test [lsort [glob rtl/*.sv]]]]
            if {$status == 0} {
                set status [run [list vvp -n $image]]
            }
        }
    }
    if {$status == 0} {
        puts "run: $name passed"
    } else {
        puts "run: $name FAILED (exit status $status)"
        lappend failed $name
    }
}

puts "run: [expr {[llength $tests] - [llength $failed]}] of [llength $tests] tests passed"
if {[llength $failed] > 0} {
    puts "run: failed: [join $failed {, }]"
    exit 1
}
