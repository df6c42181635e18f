# Bit weights, DNL and INL from the array's steps

set post_name weights
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Pick the steps file
set path [input_file steps.txt]

# Read one 'bit step_mv' pair a line, each bit once
source [file join [file dirname [file normalize [info script]]] linearity.tcl]
set steps [read_steps $path]

# Take the LSB from the endpoints, full scale over 1023 codes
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
