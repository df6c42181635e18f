# Bit weights, DNL and INL from the array's steps

set post_name weights
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Pick the steps file
set path [input_file steps.txt]

# Bounded digits keep every accepted number finite
set number {^[-+]?([0-9]{1,15}(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$}

# Read one 'bit step_mv' pair a line, each bit once
set steps [dict create]
foreach {line_number text} [data_lines $path] {
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 2} {
        fail "$path:$line_number: expected 'bit step_mv', got '$text'"
    }
    lassign $fields bit step
    if {![regexp {^[0-9]$} $bit] || ![regexp $number $step]} {
        fail "$path:$line_number: expected a bit from 0 to 9 and a step in mV, got '$text'"
    }
    if {[dict exists $steps $bit]} {
        fail "$path:$line_number: bit $bit appears twice"
    }
    if {$step <= 0} {
        fail "$path:$line_number: the step of bit $bit is not positive ($step mV)"
    }
    dict set steps $bit [expr {double($step)}]
}
for {set bit 0} {$bit < 10} {incr bit} {
    if {![dict exists $steps $bit]} {
        fail "$path holds no step for bit $bit"
    }
}

# Take the LSB from the endpoints, full scale over 1023 codes
source [file join [file dirname [file normalize [info script]]] linearity.tcl]
lassign [code_linearity $steps] lsb rows
puts [format "lsb_mv = %.6f" $lsb]
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set step [dict get $steps $bit]
    puts [format "weight_%d = %.6f" $bit [expr {$step / ($lsb * (1 << $bit))}]]
    puts [format "  bit %d: %.4f LSB" $bit [expr {$step / $lsb}]]
}

# Keep the worst step and the worst level
set dnl 0.0
set dnl_code 0
set inl 0.0
set inl_code 0
foreach row $rows {
    lassign $row code step_error level_error
    if {abs($step_error) > abs($dnl)} {
        set dnl $step_error
        set dnl_code $code
    }
    if {abs($level_error) > abs($inl)} {
        set inl $level_error
        set inl_code $code
    }
}
puts [format "weights: worst DNL %+.4f LSB entering code %d, worst INL %+.4f LSB at code %d" \
    $dnl $dnl_code $inl $inl_code]
puts [format "dnl_lsb = %.4f" [expr {abs($dnl)}]]
puts [format "inl_lsb = %.4f" [expr {abs($inl)}]]
