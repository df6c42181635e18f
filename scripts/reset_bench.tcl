# Reset bench

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build $root/build/reset
}

proc fail {message} {
    puts "reset_bench: FAILED: $message"
    exit 1
}

# Take the testbench from the command line, or the project's own
switch [llength $argv] {
    0 {set bench $root/bench/reset_tb.sv}
    1 {set bench [file normalize [lindex $argv 0]]}
    default {fail "usage: tclsh scripts/reset_bench.tcl ?testbench.sv?"}
}
if {![file readable $bench]} {
    fail "cannot read $bench"
}
set top [file rootname [file tail $bench]]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Compile the testbench with the logic
file mkdir $build
set image $build/$top.vvp
file delete -force $image
set sources [list $root/rtl/sar_loop.sv $root/rtl/kei_split_digital.sv]
puts "reset_bench: compiling $top into $build"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image $bench {*}$sources 2>@1} message]} {
    puts $message
    fail "iverilog did not compile $top"
}

# Run it, echo its progress and keep the figure for the end
puts "reset_bench: running $top"
set status [catch {exec vvp -n $image 2>@1} output]
set figures {}
foreach line [split $output \n] {
    if {[regexp {^unknown_outputs = (.*)$} $line -> value]} {
        lappend figures $value
    } elseif {$line ne ""} {
        puts "    $line"
    }
}
if {$status != 0} {
    fail "vvp stopped with an error"
}
if {[llength $figures] != 1} {
    fail "expected one unknown_outputs line, found [llength $figures]"
}
set value [lindex $figures 0]
if {![string is digit -strict $value]} {
    fail "unknown_outputs is not a count: '$value'"
}
puts "unknown_outputs = $value"
