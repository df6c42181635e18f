#!/usr/bin/env tclsh
# Near-Nyquist sine on the whole converter

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts corners.tcl]

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "sine: $message"
    exit 1
}

set corner [setting CORNER tt]
set method [setting METHOD gear]
set step [setting STEP 1n]
set rerun [setting SINE_RERUN no]
set window [setting SINE_WINDOW 3]
set jobs [setting SINE_JOBS 2]
if {$method ni {gear trap}} {
    fail "METHOD must be gear or trap, not '$method'"
}
if {$corner ni [concat tt ss_cold ss_hot ff_cold ff_hot [corners::names]]} {
    fail "CORNER '$corner' is neither a corner nor a crossing"
}
if {![regexp {^([0-9]*\.?[0-9]+)(n|p)$} $step -> number unit]} {
    fail "STEP must be a time in n or p, not '$step'"
}
set half "[expr {$number / 2.0}]$unit"
set out build/sine/${corner}_${method}_$step

# Write a scratch copy of the deck beside its includes, with its method, step and window
proc scratch_deck {folder method step first conversions} {
    global root
    file delete -force $folder
    file mkdir $folder/bench
    file copy $root/bench/sine.sp $root/bench/converter.inc $folder/bench/
    file link -symbolic $folder/ip [file join $root ip]
    set text [corners::slurp $folder/bench/sine.sp]
    set edits [list \
        {(?m)^\.param step = \S+$} ".param step = $step" \
        {(?m)^\.param first = \S+$} ".param first = $first" \
        {(?m)^\.param conversions = \S+$} ".param conversions = $conversions" \
        {(?m)^\.options klu method=gear$} ".options klu method=$method"]
    foreach {pattern replacement} $edits {
        if {[regsub $pattern $text $replacement text] != 1} {
            fail "bench/sine.sp has no line for '$replacement'"
        }
    }
    corners::spit $folder/bench/sine.sp $text
    return $folder/bench/sine.sp
}

# Run benches of a scratch configuration and return the log
# signoff sim exits non-zero when a row of the configuration is unmet or unmeasured, so a run is judged by
# the codes file that it leaves.
proc simulate {folder extra benches corner jobs} {
    if {[catch {corners::scratch_config signoff/kei_split.toml $folder/kei_split.toml $extra} message]} {
        fail $message
    }
    set command [list signoff sim $folder/kei_split.toml {*}$benches --corner $corner -j $jobs --out $folder/run]
    puts "sine: [join $command]"
    # Time the whole command, so the user time of every ngspice process it starts is counted
    set timed [list bash -c {TIMEFORMAT='user_cpu_s %U'; time "$@"} bash {*}$command]
    set status [catch {exec {*}$timed 2>@1} output]
    corners::spit $folder/sim.log $output
    puts "sine: signoff sim exited with status $status (log in $folder/sim.log)"
    if {[regexp -line {^user_cpu_s (\S+)$} $output -> seconds]} {
        puts "sine: user CPU time of the run $seconds s"
    }
    return $output
}

# Find a file that a bench left in its run folder
proc run_file {folder bench name} {
    global corner
    set path $folder/run/spec/$bench/$corner/$name
    if {![file exists $path]} {
        fail "$path is missing"
    }
    return $path
}

# Read the time that the deck's rusage printed into its log
# ngspice 45 labels the line of 'rusage totalcputime' as elapsed time, which matches the user time of a
# single-threaded batch run.
proc rusage_seconds {folder bench} {
    if {[regexp {Total (?:CPU|elapsed) time[^=]*=\s*([0-9.]+)} [corners::slurp [run_file $folder $bench run.log]] -> seconds]} {
        return $seconds
    }
    return ""
}

proc read_codes {path} {
    set codes [dict create]
    foreach line [split [corners::slurp $path] \n] {
        if {[regexp {^code\s+(\d+)\s+(\d+)\s+(\d)\s*$} $line -> index code valid]} {
            dict set codes $index [list $code $valid]
        }
    }
    return $codes
}

proc bench_stanza {name deck} {
    return "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\nminutes = 600\n"
}

if {$rerun ne "yes"} {
    # Convert the whole record and fit it
    set deck [scratch_deck $out $method $step 0 64]
    set log [simulate $out [bench_stanza sine $deck] sine $corner 1]
    set codes [run_file $out sine codes.txt]
    file copy -force $codes $out/codes.txt
    set cpu [rusage_seconds $out sine]
    if {[catch {exec [info nameofexecutable] scripts/sine_fit.tcl $out/codes.txt} fit]} {
        fail "sine_fit failed: $fit"
    }
    corners::spit $out/fit.txt $fit\n
    puts $fit
    foreach line [split $log \n] {
        if {[regexp {sine_invalid_codes} $line]} {
            puts $line
        }
    }
    puts "sine: corner $corner, method $method, step $step, ngspice rusage $cpu s"
    exit 0
}

# Rerun each outlier of the whole record at half the step, in a window that starts a few conversions early
if {![file exists $out/fit.txt] || ![file exists $out/codes.txt]} {
    fail "$out has no fit of a whole record; run it first without SINE_RERUN"
}
set outliers {}
foreach line [split [corners::slurp $out/fit.txt] \n] {
    if {[regexp {^\s*(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+outlier$} $line -> index code fitted error]} {
        lappend outliers $index $code $fitted $error
    }
}
if {[llength $outliers] == 0} {
    puts "sine: no code of $out is more than 1 LSB off its fit, so nothing is rerun"
    exit 0
}
# Join windows that would overlap or touch, so a group of outliers shares one rerun
set windows {}
foreach {index code fitted error} $outliers {
    set first [expr {max(0, $index - $window)}]
    if {[llength $windows] > 0 && $first <= [lindex $windows end 1] + 1} {
        lset windows end 1 $index
    } else {
        lappend windows [list $first $index]
    }
}
set extra ""
set benches {}
set owner [dict create]
foreach span $windows {
    lassign $span first last
    set name sine_$first
    set deck [scratch_deck $out/half_$first $method $half $first [expr {$last - $first + 1}]]
    append extra [bench_stanza $name $deck]
    lappend benches $name
    for {set index $first} {$index <= $last} {incr index} {
        dict set owner $index $name
    }
}
set folder $out/half
file delete -force $folder
file mkdir $folder
simulate $folder $extra $benches $corner $jobs
puts "sine: outliers of $corner, $method, $step rerun at $half from $window conversions ahead"
puts "  conversion  code  fitted  error_lsb  half_step_code  half_step_error_lsb  verdict"
foreach {index code fitted error} $outliers {
    set name [dict get $owner $index]
    set rerun_codes [read_codes [run_file $folder $name codes.txt]]
    if {![dict exists $rerun_codes $index]} {
        fail "the rerun $name has no code for conversion $index"
    }
    lassign [dict get $rerun_codes $index] again valid
    set verdict [expr {$again == $code ? "kept, the circuit's" : "moved, the numerics'"}]
    puts [format "  %10d  %4d  %6.2f  %9.2f  %14d  %19.2f  %s" $index $code $fitted $error $again [expr {$again - $fitted}] $verdict]
}
foreach name $benches {
    puts "sine: ngspice rusage of $name: [rusage_seconds $folder $name] s"
}
