#!/usr/bin/env tclsh
# Corner crossings

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root scripts corners.tcl]

# Shortest bench of each block, by configuration, and the extra timing corners
set runs {
    kei_split {transfer timing noise startup sampler comparator leak tracking} crossings
    kei_split {timing} {tt ff_cold ff_hot}
    kei_split {long_tracking} {ss_hot ff_hot_lv ff_hot_lv_rc}
    split_dac {weights} crossings
}

# Conversions after 1 ms of tracking, which only this target runs; its transient takes hours of ngspice time
set extra(kei_split) {
[[bench]]
name = "long_tracking"
deck = "bench/long_tracking.sp"
post = "tclsh scripts/transfer_fit.tcl"
minutes = 360
}
set extra(split_dac) ""

# CROSSINGS_BENCHES and CROSSINGS_CORNERS keep only the benches and crossings that they name, for a rerun
set only [expr {[info exists env(CROSSINGS_BENCHES)] ? $env(CROSSINGS_BENCHES) : ""}]
set picked [expr {[info exists env(CROSSINGS_CORNERS)] ? $env(CROSSINGS_CORNERS) : [corners::names]}]
set picked [regexp -all -inline {[^\s,]+} $picked]
set only [regexp -all -inline {[^\s,]+} $only]
set jobs [expr {[info exists env(CROSSINGS_JOBS)] ? $env(CROSSINGS_JOBS) : 4}]
set flags [expr {[info exists env(CROSSINGS_FLAGS)] ? $env(CROSSINGS_FLAGS) : ""}]
set out [expr {[info exists env(CROSSINGS_OUT)] ? $env(CROSSINGS_OUT) : "build/crossings"}]
file delete -force $out
file mkdir $out

# Copy each configuration with the crossing corners added
foreach config {kei_split split_dac} {
    if {[catch {corners::scratch_config signoff/$config.toml $out/$config.toml $extra($config)} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    puts "crossings: wrote $out/$config.toml"
}

# Run each group and keep its printed figures
set failed 0
set index 0
set summary {}
foreach {config benches corners} $runs {
    if {$corners eq "crossings"} {
        set corners $picked
    }
    if {$only ne ""} {
        set benches [lmap bench $benches {expr {$bench in $only ? $bench : [continue]}}]
        if {[llength $benches] == 0} {
            continue
        }
    }
    incr index
    set folder $out/run$index
    set command [list signoff sim $out/$config.toml {*}$benches --corner [join $corners ,] -j $jobs --out $folder]
    if {$flags ne ""} {
        lappend command {*}$flags
    }
    puts "crossings: [join $command]"
    # signoff sim exits non-zero whenever a row is missed or unmeasured, so a group is judged by the
    # figures that each of its runs prints
    set status [catch {exec {*}$command 2>@1} output]
    set log [open $folder.log w]
    puts $log $output
    close $log
    set printed 0
    foreach line [split $output \n] {
        if {[regexp {^(\S+ \S+: |row |Not a sign-off)} $line]} {
            lappend summary $line
        }
        if {[regexp {^\S+ \S+: \S+=} $line]} {
            incr printed
        }
    }
    set expected [expr {[llength $benches] * [llength $corners]}]
    puts "crossings: [join $benches] at [join $corners {, }]: $printed of $expected runs printed figures, exit status $status"
    if {$printed != $expected} {
        puts "crossings: a run printed no figures (see $folder.log)"
        incr failed
    }
}

# Print and keep the summary
set channel [open $out/summary.txt w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
if {$failed > 0} {
    puts "crossings: $failed of $index groups had a run without figures"
    exit 1
}
puts "crossings: all $index groups ran; rows missed at a crossing are listed above and are not a failure of this target"
