#!/usr/bin/env tclsh
# Time-step convergence of the benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts corners.tcl]

set benches [expr {[info exists env(HALFSTEP_BENCHES)] ? $env(HALFSTEP_BENCHES) : "transfer timing"}]
set corners [expr {[info exists env(HALFSTEP_CORNERS)] ? $env(HALFSTEP_CORNERS)
    : [concat {tt ss_cold ss_hot ff_cold ff_hot} [corners::names]]}]
# Accept the corners separated by commas, as signoff takes them, or by spaces
set corners [regexp -all -inline {[^\s,]+} $corners]
set jobs [expr {[info exists env(HALFSTEP_JOBS)] ? $env(HALFSTEP_JOBS) : 4}]
set config [expr {[info exists env(HALFSTEP_CONFIG)] ? $env(HALFSTEP_CONFIG) : "kei_split"}]
set out [file join $root build halfstep]
file delete -force $out
file mkdir $out

proc fail {message} {
    puts stderr "halfstep: $message"
    exit 1
}

# Halve a time written with an ngspice scale factor
proc halve {value} {
    if {![regexp {^([0-9.]+)([a-zA-Z]*)$} $value -> number unit]} {
        fail "cannot read the time step '$value'"
    }
    return "[expr {$number / 2.0}]$unit"
}

# Copy the project into a tree of its own, with the built loop and layout
# A command bench reads its deck from the project's root, so the half-step decks need a whole tree.
set tree [file join $out tree]
if {[catch {exec git -C $root ls-files} files]} {
    fail "git ls-files failed: $files"
}
foreach path [split $files \n] {
    if {![file exists $path]} {
        continue
    }
    file mkdir [file join $tree [file dirname $path]]
    file copy $path [file join $tree $path]
}
foreach built {build/rtl build/layout} {
    if {![file isdirectory $built]} {
        fail "$built is missing; run make rtl layout"
    }
    file mkdir [file join $tree build]
    file copy $built [file join $tree $built]
}

# Halve every tran step and step limit of each chosen deck in the tree, or its step parameter
foreach bench $benches {
    set deck [file join $tree bench $bench.sp]
    if {![file exists $deck]} {
        fail "bench/$bench.sp is missing"
    }
    set lines {}
    set count 0
    foreach line [split [corners::slurp $deck] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^\.param step = (\S+)$} $line -> value]} {
            set line ".param step = [halve $value]"
            incr count
        } elseif {[string tolower [lindex $fields 0]] eq "tran" && [lindex $fields 1] ne {$&step}} {
            lset fields 1 [halve [lindex $fields 1]]
            if {[llength $fields] >= 5} {
                lset fields 4 [halve [lindex $fields 4]]
            }
            set line [join $fields]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "bench/$bench.sp has no tran line or step parameter to halve"
    }
    corners::spit $deck [join $lines \n]
    puts "halfstep: bench/$bench.sp in the tree has $count steps halved"
}

# Write the configuration with the crossings into both trees
if {[catch {
    corners::scratch_config signoff/$config.toml [file join $root build halfstep full.toml]
    corners::scratch_config signoff/$config.toml [file join $tree build halfstep half.toml]
} message]} {
    fail $message
}

# Run both steps side by side, each with half the jobs
# signoff sim exits non-zero whenever a row is unmet or unmeasured, so a run is judged by the figures and
# level lists that it leaves, not by its status.
set each [expr {max(1, $jobs / 2)}]
set runs {}
foreach {name directory config} [list full $root build/halfstep/full.toml half $tree build/halfstep/half.toml] {
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] -j $each \
        --out build/halfstep/$name]
    puts "halfstep: ($name step, in [file tail $directory]) [join $command]"
    set log [file join $out $name.log]
    dict set runs $name [open |[list sh -c "cd \"$directory\" && exec [join $command] > \"$log\" 2>&1"] r]
}
set figures {}
dict for {name channel} $runs {
    set status [catch {close $channel}]
    puts "halfstep: the $name-step run exited with status $status"
    set count 0
    foreach line [split [corners::slurp [file join $out $name.log]] \n] {
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench corner rest]} {
            continue
        }
        set pairs [regexp -all -inline {([^\s=,]+)=([^\s,]+)} $rest]
        if {[llength $pairs] == 0} {
            continue
        }
        foreach {match key value} $pairs {
            dict set figures $bench $corner $key $name $value
        }
        incr count
    }
    set expected [expr {[llength $benches] * [llength $corners]}]
    if {$count != $expected} {
        fail "the $name-step run printed figures for $count of $expected runs (see $out/$name.log)"
    }
}

# Compare the codes of the transfer bench level by level
set report {}
if {"transfer" in $benches} {
    foreach corner $corners {
        set codes {}
        foreach {name base} [list full $root half $tree] {
            set path [file join $base build halfstep $name spec transfer $corner levels.txt]
            if {![file exists $path]} {
                fail "$path is missing"
            }
            set list {}
            foreach line [split [corners::slurp $path] \n] {
                if {[regexp {^\s*([-+0-9.eE]+)\s+([0-9]+)\s*$} $line -> vin code]} {
                    lappend list $code
                }
            }
            lappend codes $list
        }
        lassign $codes full half
        if {[llength $full] != 16 || [llength $half] != 16} {
            fail "transfer at $corner: expected 16 codes a run, got [llength $full] and [llength $half]"
        }
        set worst 0
        set differ 0
        foreach a $full b $half {
            set difference [expr {abs($a - $b)}]
            if {$difference > 0} { incr differ }
            if {$difference > $worst} { set worst $difference }
        }
        lappend report "transfer $corner: $differ of 16 codes differ, by $worst codes at the most"
        lappend report "  full step: [join $full]"
        lappend report "  half step: [join $half]"
    }
}

# Print every figure at both steps
dict for {bench byCorner} $figures {
    dict for {corner byFigure} $byCorner {
        dict for {key steps} $byFigure {
            set full [expr {[dict exists $steps full] ? [dict get $steps full] : "none"}]
            set half [expr {[dict exists $steps half] ? [dict get $steps half] : "none"}]
            lappend report [format "%-9s %-14s %-24s full %-12s half %s" $bench $corner $key $full $half]
        }
    }
}
corners::spit [file join $out summary.txt] "[join $report \n]\n"
puts [join $report \n]
puts "halfstep: summary in $out/summary.txt"
