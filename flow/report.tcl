# kei-split logic sign-off figures

set results $::env(FLOW_RESULTS)
set lib_dir $::env(FLOW_LIB_DIR)
set figures [open $::env(FLOW_FIGURES) w]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc figure {name value} {
    puts $::figures "$name $value"
    puts "report: $name $value"
}

# Load the routed block at the slow, fast and typical corners
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

# Take setup and hold over both corners and every path group
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack [find_timing_paths -path_delay max -scenes $corner -group_path_count 1]]
    lappend hold [worst_slack [find_timing_paths -path_delay min -scenes $corner -group_path_count 1]]
}
figure setup_slack_ns [format %.3f [tcl::mathfunc::min {*}$setup]]
figure hold_slack_ns [format %.3f [tcl::mathfunc::min {*}$hold]]

# Measure READY to the trial code at the slow corner
set trial_ports [get_ports {trial[*]}]
set paths [find_timing_paths -from [get_clocks READY] -to $trial_ports -path_delay max -scenes slow \
    -group_path_count 100 -endpoint_path_count 1]
if {[llength $paths] != 10} {
    error "found [llength $paths] READY paths to the trial code, expected 10"
}
figure ready_to_code_ns [format %.3f [latest_arrival $paths]]

# Check the capture against the loop's clear at the fast corner
# The slack of the hold check at the output register, on paths from TRACK through the loop's clear to Q.
set capture_pins [all_registers -clock CLK -data_pins]
figure capture_to_clear_ns [format %.3f [worst_slack [find_timing_paths -from [get_ports track] \
    -to $capture_pins -path_delay min -scenes fast -group_path_count 100 -endpoint_path_count 1]]]

# Write the two constrained paths
report_checks -from [get_clocks READY] -to $trial_ports -path_delay max -scenes slow \
    -format full_clock_expanded > $::env(FLOW_PATHS)
report_checks -from [get_ports track] -to $capture_pins -path_delay min -scenes fast \
    -format full_clock_expanded >> $::env(FLOW_PATHS)

# Take power from the workload at the typical corner
# READY rises ten times a microsecond in the converter, so its clock is redefined at that rate before the
# workload is read. The 100 MHz clock of the timing would read about ten times the power.
create_clock -name READY -period 100 [get_ports ready]
set_propagated_clock [get_clocks READY]
read_vcd -scope workload_tb/dut $::env(FLOW_VCD)
report_activity_annotation
report_power -scene typical
set power [sta::design_power [sta::find_scene typical]]
# Four 1 us conversions, CLK at 1 MHz, ten READY pulses each with DOUT from a fixed LFSR, at 1.8 V and 25 C
figure power_uw [format %.3f [expr {[lindex $power 3] * 1e6}]]

close $figures
