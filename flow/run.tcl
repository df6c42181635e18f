# kei-split logic flow

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build $root/build/flow
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set log $build/flow.log
source $root/flow/figures.tcl

proc fail {message} {
    puts "flow: FAILED: $message"
    exit 1
}

# Run a command into the flow log, or fail with the end of the log
proc run {what args} {
    set start [clock seconds]
    if {[catch {exec {*}$args >>& $::log} message]} {
        set channel [open $::log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-20 end] \n]
        fail "$what ($message)"
    }
    puts "flow: $what done in [expr {[clock seconds] - $start}] s"
}

# Check the tools and the kit
foreach tool {make openroad yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
}
foreach file [list $lib_dir/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib $lib_dir/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        $lib_dir/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $lib_dir/verilog/sky130_fd_sc_hd.v] {
    if {![file exists $file]} {
        fail "$file is missing"
    }
}

# Start from an empty build folder
file mkdir $build
foreach folder {logs objects reports results} {
    file delete -force $build/$folder
}
file delete -force $log
cd $build
puts "flow: kei_split_digital on sky130hd in $build, log in $log"
set started [clock seconds]

# Take the block to GDS, one stage at a time
# Yosys's abc can hang where TERM is unset and TMPDIR is long, as in CI, so its temporary files go to /tmp.
set env(TMPDIR) /tmp
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$build NUM_CORES=2]
foreach stage {synth floorplan place cts route finish} {
    run $stage {*}$make $stage
}
set results $build/results/sky130hd/kei_split_digital/base
set reports $build/logs/sky130hd/kei_split_digital/base
foreach file [list $results/6_final.odb $results/6_final.spef $results/6_final.v $results/6_final.gds \
        $reports/5_2_route.json] {
    if {![file exists $file]} {
        fail "the flow did not write $file"
    }
}

# Run the workload on the routed netlist
# The kit's functional models give zero-delay cells, which is enough for toggle counts.
set image $build/workload.vvp
run "workload compile" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s workload_tb -o $image \
    $root/flow/workload_tb.sv $results/6_final.v $lib_dir/verilog/primitives.v $lib_dir/verilog/sky130_fd_sc_hd.v
run "workload run" vvp -n $image +vcd=$build/workload.vcd
if {![file exists $build/workload.vcd]} {
    fail "the workload wrote no VCD"
}

# Time the routed block and take its power
set env(FLOW_RESULTS) $results
set env(FLOW_LIB_DIR) $lib_dir/lib
set env(FLOW_SDC) $root/flow/constraint.sdc
set env(FLOW_VCD) $build/workload.vcd
set env(FLOW_FIGURES) $build/figures.txt
set env(FLOW_PATHS) $build/paths.rpt
file delete -force $env(FLOW_FIGURES)
run "timing and power" openroad -no_init -no_splash -exit $root/flow/report.tcl

# Read the figures
set figures [dict create]
if {![file exists $env(FLOW_FIGURES)]} {
    fail "the timing session wrote no figures"
}
set channel [open $env(FLOW_FIGURES) r]
foreach line [split [read $channel] \n] {
    if {[llength $line] == 2} {
        dict set figures {*}$line
    }
}
close $channel
set channel [open $reports/5_2_route.json r]
set metrics [read $channel]
close $channel
if {[catch {route_violations $metrics} violations]} {
    fail "$reports/5_2_route.json: $violations"
}
dict set figures violations $violations
puts "flow: run time [expr {[clock seconds] - $started}] s"

# Print the figures
puts "flow: slack over the slow and fast corners, READY timed at 100 MHz, 5 % derate"
puts "flow: power at typical from four conversions, CLK at 1 MHz and READY rising ten times each"
foreach name {setup_slack_ns hold_slack_ns violations power_uw ready_to_code_ns capture_to_clear_ns} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "no figure $name"
    }
    puts "$name = [dict get $figures $name]"
}
