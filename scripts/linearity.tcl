# Code linearity from bit steps

# Read one 'bit step_mv' pair a line, each bit once, into a dictionary of steps in mV
# The caller's fail and data_lines (scripts/post.tcl) report the errors and skip comments.
proc read_steps {path} {
    set number {^[-+]?([0-9]{1,15}(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$}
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
    return $steps
}

# Return the LSB, taken from the endpoints, and for codes 1 to 1023 the code, the error of the step into it
# (DNL) and the error of its level (INL), both in LSB
proc code_linearity {steps} {
    set total 0.0
    dict for {bit step} $steps {
        set total [expr {$total + $step}]
    }
    set lsb [expr {$total / 1023.0}]
    set previous 0.0
    set rows {}
    for {set code 1} {$code < 1024} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {($code >> $bit) & 1} {
                set level [expr {$level + [dict get $steps $bit]}]
            }
        }
        lappend rows [list $code [expr {($level - $previous) / $lsb - 1.0}] [expr {$level / $lsb - $code}]]
        set previous $level
    }
    return [list $lsb $rows]
}
