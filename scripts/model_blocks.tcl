# Block runs that give the model its parameters

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $blocks::root scripts model.tcl]

proc blocks::fail {message} {
    puts stderr "model blocks: $message"
    exit 1
}

# Read the run's environment that signoff sets for a command bench
proc blocks::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run this bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            fail "cannot read $env($name)"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
}

# Copy a bench deck into the run folder, with the corner's header and netlist in place of the cell files
proc blocks::deck {name directory header netlist} {
    variable root
    set source [file join $root bench $name.sp]
    if {![file readable $source]} {
        fail "cannot read $source"
    }
    set channel [open $source r]
    set lines [split [read $channel] "\n"]
    close $channel
    set output [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./ip/\S+\.sp\s*$} $line]} {
            continue
        }
        lappend output $line
    }
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel [join $output "\n"]
    close $channel
    return $path
}

# Start one deck in batch mode, in the background
proc blocks::start {deck} {
    set directory [file dirname $deck]
    set log [file rootname $deck].log
    puts "model blocks: simulating [file tail $deck]"
    return [open |[list sh -c "cd \"$directory\" && exec ngspice -b \"$deck\" > \"$log\" 2>&1"] r]
}

# Wait for a deck started by blocks::start and return its log
proc blocks::finish {deck run} {
    set log [file rootname $deck].log
    set status [catch {close $run} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on [file tail $deck] (see $log): $message"
    }
    if {[regexp -line {^(Error|ERROR)\b.*$} $text line]} {
        fail "ngspice reported an error on [file tail $deck] (see $log): $line"
    }
    return $text
}

# Run one deck in batch mode and return its log
proc blocks::simulate {deck} {
    return [finish $deck [start $deck]]
}

# Pick one 'name = number' line from a log
proc blocks::figure {text name source} {
    variable number
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![regexp $number $value]} {
        fail "$source printed no figure $name"
    }
    return [expr {double($value)}]
}

# Fit y = a + b x + c x^2 by least squares
proc blocks::quadratic {points} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach {x y} $points {
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + pow($x, $power)}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $y * pow($x, $power)}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    lassign $moments m0 m1 m2
    set matrix [list [list $s0 $s1 $s2 $m0] [list $s1 $s2 $s3 $m1] [list $s2 $s3 $s4 $m2]]
    for {set column 0} {$column < 3} {incr column} {
        set pivot [lindex $matrix $column $column]
        if {abs($pivot) < 1e-30} {
            fail "the quadratic fit is singular"
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $pivot}]
            for {set k 0} {$k < 4} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < 3} {incr row} {
        lappend result [expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Read the array run: residues at each held sample, tau against the input, and one unit's capacitance
proc blocks::read_array {path} {
    variable number
    if {![file readable $path]} {
        fail "the array run wrote no $path"
    }
    set samples {}
    set taus {}
    set unit ""
    set ended 0
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        foreach field [lrange $fields 1 end] {
            if {![regexp $number $field]} {
                fail "$path: garbled line '$line'"
            }
        }
        switch -- [lindex $fields 0] {
            sample { lappend samples [lrange $fields 1 3] }
            boost {}
            tau { lappend taus {*}[lrange $fields 1 2] }
            unit { set unit [lindex $fields 1] }
            end { set ended 1 }
            default { fail "$path: unknown line '$line'" }
        }
    }
    close $channel
    if {!$ended || [llength $samples] != 13 || [llength $taus] != 26 || $unit eq ""} {
        fail "$path is incomplete: [llength $samples] samples, [expr {[llength $taus] / 2}] tau points"
    }
    return [list $samples $taus $unit]
}

# Simulate the blocks at this corner and return the array's part of the model
# Every sample is read at the lower edge of its code, where the residue is a few LSB, so each step is the
# charge balance that the comparator sees. Bits 0 to 8 step from code 512 at 0 V: step_k = gain * x_k + r_0
# - r_k. Bit 9 steps from code 256 at -0.6 V to 768 at +0.6 V.
proc blocks::parameters {directory header netlist temperature} {
    lassign [read_array_run $directory $header $netlist] samples taus unit
    set expected [list 512 512 513 514 516 520 528 544 576 640 768 256 768]
    foreach sample $samples code $expected {
        if {[lindex $sample 1] != $code} {
            fail "a sample is held at code [lindex $sample 1] where $code belongs"
        }
    }

    # Gain from the two samples held at code 512
    lassign [lindex $samples 0] x0 code0 residue0
    lassign [lindex $samples 1] x1 code1 residue1
    if {$x1 == $x0} {
        fail "the two samples at code 512 share one input"
    }
    set gain [expr {($residue1 - $residue0) / ($x1 - $x0)}]
    if {$gain <= 0.5 || $gain > 1.0} {
        fail "the array gain $gain is outside 0.5 to 1"
    }

    # Weights of bits 0 to 8, then bit 9
    set steps {}
    foreach sample [lrange $samples 2 10] bit {0 1 2 3 4 5 6 7 8} {
        lassign $sample x code residue
        dict set steps $bit [expr {$gain * ($x - $x0) + $residue0 - $residue}]
    }
    lassign [lindex $samples 11] x_low code_low residue_low
    lassign [lindex $samples 12] x_high code_high residue_high
    dict set steps 9 [expr {$gain * ($x_high - $x_low) + $residue_low - $residue_high}]
    dict for {bit step} $steps {
        if {$step <= 0} {
            fail "the step of bit $bit is not positive ($step V)"
        }
    }
    set top_zero [expr {$residue0 - $gain * $x0 + [dict get $steps 9]}]

    # Tau against the pin voltage
    lassign [quadratic $taus] tau0 tau1 tau2

    # Sampled noise: the top plates are sampled on the whole top-plate capacitance, Cs / gain, so the
    # differential noise at the input is sqrt(2 k T / (Cs gain)), with Cs the 32 sampling units of a side.
    set sampled [expr {32.0 * $unit}]
    set kelvin [expr {$temperature + 273.15}]
    set ktc [expr {sqrt(2.0 * 1.380649e-23 * $kelvin / ($sampled * $gain))}]

    return [dict create gain $gain top_zero $top_zero steps $steps tau [list $tau0 $tau1 $tau2] \
        ktc $ktc unit $unit taus $taus]
}

proc blocks::read_array_run {directory header netlist} {
    set deck [deck model_array $directory $header $netlist]
    simulate $deck
    return [read_array [file join $directory array.txt]]
}

# Comparator noise from .noise of the preamplifier, and its offset, both at the top plates
proc blocks::comparator {directory header netlist} {
    set text [simulate [deck noise $directory $header $netlist]]
    set noise [expr {[figure $text vn_mv noise] * 1e-3}]
    set text [simulate [deck model_comparator $directory $header $netlist]]
    set offset [expr {[figure $text cmp_offset_uv model_comparator] * 1e-6}]
    return [list $noise $offset]
}

# Run every block and write params.txt and steps.txt into the run folder
proc blocks::run {} {
    global env
    lassign [environment] directory header netlist
    set array [parameters $directory $header $netlist $env(SIGNOFF_TEMP)]
    lassign [comparator $directory $header $netlist] noise offset

    set values [dict create vref $env(SIGNOFF_VREF) input_cm 0.6 gain [dict get $array gain] \
        top_zero [dict get $array top_zero] cmp_offset $offset cmp_noise $noise ktc_noise [dict get $array ktc]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set values step_$bit [dict get $array steps $bit]
    }
    lassign [dict get $array tau] tau0 tau1 tau2
    dict set values tau_0 $tau0
    dict set values tau_1 $tau1
    dict set values tau_2 $tau2
    set path [file join $directory params.txt]
    if {[catch {model_write_params $path $values} message]} {
        fail $message
    }

    # Steps in mV for the DNL and INL
    set steps_path [file join $directory steps.txt]
    set channel [open $steps_path w]
    puts $channel "# bit step_mv, at the lower edge of each bit's code"
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        puts $channel [format "%d %.6f" $bit [expr {[dict get $array steps $bit] * 1e3}]]
    }
    close $channel

    puts [format "model blocks: gain %.6f, top_zero %.4f mV, offset %.1f uV, noise %.1f uV, kT/C %.1f uV" \
        [dict get $array gain] [expr {[dict get $array top_zero] * 1e3}] [expr {$offset * 1e6}] \
        [expr {$noise * 1e6}] [expr {[dict get $array ktc] * 1e6}]]
    puts [format "model blocks: tau(v) is %.4g + %.4g v + %.4g v^2 s" $tau0 $tau1 $tau2]
    return [list $path $steps_path $values]
}
