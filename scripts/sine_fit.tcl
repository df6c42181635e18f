#!/usr/bin/env tclsh
# Sine fit of a converter record

proc fail {message} {
    puts stderr "sine_fit: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: sine_fit.tcl CODES_FILE"
}
set path [lindex $argv 0]
if {![file readable $path]} {
    fail "$path is missing"
}
set channel [open $path r]
set text [read $channel]
close $channel

# Read the settings and one code a conversion
set settings [dict create]
set codes [dict create]
set ended 0
set number 0
foreach line [split $text \n] {
    incr number
    if {[regexp {^\s*(#.*)?$} $line]} {
        continue
    }
    if {$ended} {
        fail "line $number follows the end of the record: $line"
    }
    if {[regexp {^(cycles|points)\s+(\d+)\s*$} $line -> name value]} {
        if {[dict exists $settings $name]} {
            fail "line $number repeats $name"
        }
        dict set settings $name [scan $value %d]
    } elseif {[regexp {^code\s+(\d+)\s+(\d+)\s+([01])\s*$} $line -> index code valid]} {
        set index [scan $index %d]
        set code [scan $code %d]
        if {[dict exists $codes $index]} {
            fail "line $number repeats conversion $index"
        }
        if {$code > 1023} {
            fail "line $number holds code $code, beyond 10 bits"
        }
        if {!$valid} {
            fail "conversion $index was not valid"
        }
        dict set codes $index $code
    } elseif {[regexp {^end\s*$} $line]} {
        set ended 1
    } else {
        fail "line $number is garbled: $line"
    }
}
foreach name {cycles points} {
    if {![dict exists $settings $name]} {
        fail "$path gives no $name"
    }
}
if {!$ended} {
    fail "$path has no end line, so the record may be cut short"
}
set cycles [dict get $settings cycles]
set points [dict get $settings points]
if {$points < 8} {
    fail "$points points are too few for a fit"
}
if {$cycles < 1 || 2 * $cycles >= $points} {
    fail "$cycles cycles in $points points is not below Nyquist"
}
if {[dict size $codes] != $points} {
    fail "$path holds [dict size $codes] codes for $points points"
}
for {set k 0} {$k < $points} {incr k} {
    if {![dict exists $codes $k]} {
        fail "conversion $k is missing"
    }
}

# Fit cosine, sine and offset at the known frequency by the normal equations
proc fit_sine {codes cycles points} {
    set pi [expr {acos(-1.0)}]
    set matrix {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}}
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * $cycles * $k / $points}]
        set row [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0]
        set code [lindex $codes $k]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset matrix $i 3 [expr {[lindex $matrix $i 3] + [lindex $row $i] * $code}]
        }
    }
    for {set i 0} {$i < 3} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) < 1e-9} {
            fail "the fit is singular"
        }
        for {set j 0} {$j < 3} {incr j} {
            if {$j == $i} {
                continue
            }
            set factor [expr {[lindex $matrix $j $i] / $pivot}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $j $column [expr {[lindex $matrix $j $column] - $factor * [lindex $matrix $i $column]}]
            }
        }
    }
    return [lmap i {0 1 2} {expr {[lindex $matrix $i 3] / [lindex $matrix $i $i]}}]
}

# Return the fitted value of every conversion
proc fitted_values {fit cycles points} {
    lassign $fit a b offset
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * $cycles * $k / $points}]
        lappend values [expr {$a * cos($angle) + $b * sin($angle) + $offset}]
    }
    return $values
}

# Return the SNDR of a record against its own fit
proc sndr {codes fit cycles points} {
    lassign $fit a b
    set squares 0.0
    foreach code $codes value [fitted_values $fit $cycles $points] {
        set squares [expr {$squares + ($code - $value) ** 2}]
    }
    if {$squares == 0.0} {
        fail "the record fits exactly, which no quantised sine does"
    }
    return [expr {10.0 * log10(($a * $a + $b * $b) / 2.0 / ($squares / $points))}]
}

set record [lmap k [lsort -integer [dict keys $codes]] {dict get $codes $k}]
set fit [fit_sine $record $cycles $points]
lassign $fit a b offset
set amplitude [expr {hypot($a, $b)}]
if {$amplitude < 1.0} {
    fail "the fitted amplitude is [format %.3f $amplitude] LSB, so the record holds no sine"
}

# Score every code against the fit
puts "  conversion  code   fitted  error_lsb"
set squares 0.0
set worst 0.0
set worst_index 0
set outliers 0
set k 0
foreach code $record fitted [fitted_values $fit $cycles $points] {
    set error [expr {$code - $fitted}]
    set squares [expr {$squares + $error * $error}]
    set mark ""
    if {abs($error) > 1.0} {
        set mark " outlier"
        incr outliers
    }
    if {abs($error) > abs($worst)} {
        set worst $error
        set worst_index $k
    }
    puts [format "  %10d  %4d  %7.2f  %+9.3f%s" $k $code $fitted $error $mark]
    incr k
}

# Quantise the fitted sine ideally, for the SNDR that a short record allows with these very samples
# With 64 points the quantisation error of an ideal converter varies by about 3 dB of SNDR as the sine moves
# by a fraction of an LSB or of its sample spacing, so records are compared through this figure.
set ideal [lmap value [fitted_values $fit $cycles $points] {expr {min(1023, max(0, int(floor($value + 0.5))))}}]
set ideal_sndr [sndr $ideal [fit_sine $ideal $cycles $points] $cycles $points]
set record_sndr [sndr $record $fit $cycles $points]

puts [format "amplitude_lsb = %.3f" $amplitude]
puts [format "offset_lsb = %.3f" [expr {$offset - 512.0}]]
puts [format "worst_conversion = %d" $worst_index]
puts [format "worst_error_lsb = %+.3f" $worst]
puts [format "max_error_lsb = %.3f" [expr {abs($worst)}]]
puts [format "rms_error_lsb = %.4f" [expr {sqrt($squares / $points)}]]
puts [format "outliers = %d" $outliers]
puts [format "sndr_db = %.2f" $record_sndr]
puts [format "ideal_sndr_db = %.2f" $ideal_sndr]
puts [format "sndr_loss_db = %.2f" [expr {$ideal_sndr - $record_sndr}]]
