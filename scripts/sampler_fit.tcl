# Sampler held-sample fit

set post_name sampler_fit
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Pick the samples file
set path [input_file samples.txt]

# Bounded digits keep every accepted number finite
set number {^[-+]?([0-9]{1,15}(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$}

proc check_numbers {where values} {
    global number
    foreach value $values {
        if {![regexp $number $value]} {
            fail "$where: '$value' is not a number"
        }
    }
}

# Read the settings, the held DC levels and the sine samples
set settings {}
set levels {}
set samples {}
set ended 0
foreach {line_number text} [data_lines $path] {
    set where "$path:$line_number"
    if {$ended} {
        fail "$where: text after the end line"
    }
    set fields [regexp -all -inline {\S+} $text]
    set word [lindex $fields 0]
    set values [lrange $fields 1 end]
    switch -- $word {
        lsb_v - frequency_hz - amplitude_v {
            if {[llength $values] != 1} {
                fail "$where: expected '$word VALUE', got '$text'"
            }
            check_numbers $where $values
            if {[dict exists $settings $word]} {
                fail "$where: $word is given twice"
            }
            dict set settings $word [expr {double([lindex $values 0])}]
        }
        dc - sine {
            if {[llength $values] != 3} {
                fail "$where: expected '$word INPUT_OR_TIME DAC_V HELD_V', got '$text'"
            }
            check_numbers $where $values
            set row [lmap value $values {expr {double($value)}}]
            if {$word eq "dc"} {
                lappend levels $row
            } else {
                lappend samples $row
            }
        }
        end {
            if {[llength $values] != 0} {
                fail "$where: expected 'end', got '$text'"
            }
            set ended 1
        }
        default {
            fail "$where: unknown line '$text'"
        }
    }
}

if {!$ended} {
    fail "$path has no end line, so the bench stopped before it read every sample"
}
foreach key {lsb_v frequency_hz amplitude_v} {
    if {![dict exists $settings $key]} {
        fail "$path does not give $key"
    }
    if {[dict get $settings $key] <= 0} {
        fail "$key must be positive, got [dict get $settings $key]"
    }
}
set lsb [dict get $settings lsb_v]
set omega [expr {2 * acos(-1) * [dict get $settings frequency_hz]}]
set amplitude [expr {2 * [dict get $settings amplitude_v]}]
if {[llength $levels] < 2} {
    fail "$path holds [llength $levels] DC levels, at least 2 are needed for the gain"
}
if {[llength $samples] < 6} {
    fail "$path holds [llength $samples] sine samples, at least 6 are needed for the fit"
}

# Solve a small linear system by elimination with partial pivoting
proc solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            fail "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $result $inner]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit rows of basis values to targets by least squares
proc least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# Gain of the array from the held DC levels: held = gain * (input - dac) + offset
set rows {}
set targets {}
foreach level $levels {
    lassign $level vin dac held
    lappend rows [list [expr {$vin - $dac}] 1.0]
    lappend targets $held
}
lassign [least_squares $rows $targets] gain offset
if {abs($gain) < 0.01} {
    fail [format "the array gain %.6g is too small to refer the samples to the input" $gain]
}
puts [format "sampler_fit: %d DC levels, array gain %.6f, offset %.4f mV" [llength $levels] $gain [expr {$offset * 1e3}]]

# Refer every sample to the input. The bench holds the code within 16 LSB of the sample, and the
# sampling delay adds a few LSB, so a residue beyond 32 LSB means that it held a wrong code.
set rows {}
set targets {}
set times {}
foreach sample $samples {
    lassign $sample time dac held
    set value [expr {$dac + ($held - $offset) / $gain}]
    set residue [expr {($value - $dac) / $lsb}]
    if {abs($residue) > 32} {
        fail [format "the sample at %.4g s lies %.1f LSB from its code, more than 32 LSB" $time $residue]
    }
    lappend rows [list [expr {sin($omega * $time)}] [expr {cos($omega * $time)}] 1.0]
    lappend targets $value
    lappend times $time
}

# Fit a sine of the known frequency with free amplitude, delay and offset
lassign [least_squares $rows $targets] in_phase quadrature level
set fitted [expr {hypot($in_phase, $quadrature)}]
set delay [expr {-atan2($quadrature, $in_phase) / $omega}]
set period [expr {2 * acos(-1) / $omega}]
if {$delay <= -$period / 2} {
    set delay [expr {$delay + $period}]
}
puts [format "sampler_fit: %d sine samples, amplitude %.6f V, delay %.4f ns, offset %.4f mV" \
    [llength $samples] $fitted [expr {$delay * 1e9}] [expr {$level * 1e3}]]

# Report every residual and the worst
set worst 0.0
puts "  time_us      input_v    fit_v      residual_lsb"
foreach row $rows value $targets time $times {
    set fit [expr {$in_phase * [lindex $row 0] + $quadrature * [lindex $row 1] + $level}]
    set residual [expr {($value - $fit) / $lsb}]
    puts [format "  %9.4f  %+.6f  %+.6f  %+8.4f" [expr {$time * 1e6}] $value $fit $residual]
    if {abs($residual) > $worst} {
        set worst [expr {abs($residual)}]
    }
}
puts [format "held_error_lsb = %.4f" $worst]
puts [format "fit_delay_ns = %.4f" [expr {$delay * 1e9}]]
puts [format "fit_gain = %.6f" [expr {$fitted / $amplitude}]]
