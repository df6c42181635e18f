# SAR loop against the model

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "loop_bench: $message"
    exit 1
}

# Work in the run folder, or in build/loop outside sign-off
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build loop]
}
file mkdir $dir
set image [file join $dir loop.vvp]
file delete $image

# Compile the testbench, the model and the loop
set sources {}
foreach source {bench/loop_tb.sv model/kei_split_model.sv rtl/sar_loop.sv rtl/kei_split_digital.sv} {
    lappend sources [file join $root $source]
}
puts "loop_bench: compiling into $image"
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s loop_tb -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {$output ne ""} {
    puts $output
}
if {![file exists $image]} {
    fail "iverilog wrote no $image"
}

# Run it with the loop bench's own parameters, noise off
set params [file join $root tests cases model_nominal.txt]
puts "loop_bench: running with $params"
set channel [open |[list vvp -n $image +params=$params 2>@1] r]
set output ""
while {[gets $channel line] >= 0} {
    puts $line
    append output $line\n
}
if {[catch {close $channel} message]} {
    fail "vvp failed: $message"
}
if {[regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
    fail "vvp reported an error"
}

# Require both figures
foreach name {mismatches codes} {
    if {![regexp -line "^$name = \[0-9\]+\$" $output]} {
        fail "no '$name = N' line in the output of vvp"
    }
}
