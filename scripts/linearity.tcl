# Code linearity from bit steps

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
