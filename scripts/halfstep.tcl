#!/usr/bin/env tclsh
# Time-step convergence of the benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set benches [expr {[info exists env(HALFSTEP_BENCHES)] ? $env(HALFSTEP_BENCHES) : "transfer timing"}]
set corners [expr {[info exists env(HALFSTEP_CORNERS)] ? $env(HALFSTEP_CORNERS) : "tt ss_hot"}]
set jobs [expr {[info exists env(HALFSTEP_JOBS)] ? $env(HALFSTEP_JOBS) : 4}]
set out build/halfstep
file delete -force $out
file mkdir $out/bench

proc fail {message} {
    puts stderr "halfstep: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Halve a time written with an ngspice scale factor
proc halve {value} {
    if {![regexp {^([0-9.]+)([a-zA-Z]*)$} $value -> number unit]} {
        fail "cannot read the time step '$value'"
    }
    return "[expr {$number / 2.0}]$unit"
}

# Copy the decks beside their include files, each chosen deck with every tran step and limit halved
foreach path [glob bench/*] {
    file copy $path $out/bench/
}
file link -symbolic $out/ip [file normalize ip]
foreach bench $benches {
    set deck $out/bench/$bench.sp
    if {![file exists $deck]} {
        fail "bench/$bench.sp is missing"
    }
    set lines {}
    set count 0
    foreach line [split [slurp $deck] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq "tran"} {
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
        fail "bench/$bench.sp has no tran line"
    }
    spit $deck [join $lines \n]
    puts "halfstep: $deck has $count tran lines at half the step"
}

# Point a copy of the configuration at the halved decks
set config [slurp signoff/kei_split.toml]
foreach bench $benches {
    if {![regsub "deck = \"bench/$bench.sp\"" $config "deck = \"$out/bench/$bench.sp\"" config]} {
        fail "signoff/kei_split.toml has no deck bench/$bench.sp"
    }
}
spit $out/kei_split.toml $config

# Run both steps
# signoff sim exits non-zero whenever a row is unmet or unmeasured (the model's agreement row is never
# measured here), so a run is judged by the figures and level lists that it leaves, not by its status.
foreach {name path} [list full signoff/kei_split.toml half $out/kei_split.toml] {
    set command [list signoff sim $path {*}$benches --corner [join $corners ,] -j $jobs --out $out/$name]
    puts "halfstep: [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    spit $out/$name.log $output
    puts "halfstep: the $name-step run exited with status $status"
    set figures 0
    foreach line [split $output \n] {
        if {[regexp {^\S+ \S+: } $line]} {
            puts "  $name: $line"
            incr figures
        }
    }
    if {$figures != [llength $benches] * [llength $corners]} {
        fail "the $name-step run printed figures for $figures of [expr {[llength $benches] * [llength $corners]}] runs (see $out/$name.log)"
    }
}

# Compare the codes of the transfer bench level by level
if {[lsearch -exact $benches transfer] >= 0} {
    foreach corner $corners {
        set codes {}
        foreach name {full half} {
            set path $out/$name/spec/transfer/$corner/levels.txt
            if {![file exists $path]} {
                fail "$path is missing"
            }
            set list {}
            foreach line [split [slurp $path] \n] {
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
        puts "halfstep: transfer $corner: $differ of 16 codes differ, by $worst codes at the most"
        puts "  full step: [join $full]"
        puts "  half step: [join $half]"
    }
}
