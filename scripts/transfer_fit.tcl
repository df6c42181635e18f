# Transfer endpoint fit

set post_name transfer_fit
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Pick the levels file
set path [input_file levels.txt]

# Bounded digits keep every accepted number finite
set number {^[-+]?([0-9]{1,15}(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$}

# Read one level a line
set levels {}
foreach {line_number text} [data_lines $path] {
    set fields [regexp -all -inline {\S+} $text]
    if {[llength $fields] != 2} {
        fail "$path:$line_number: expected 'vin_volts code', got '$text'"
    }
    lassign $fields vin code
    if {![regexp $number $vin] || ![regexp {^[0-9]{1,4}$} $code] || [scan $code %d] > 1023} {
        fail "$path:$line_number: expected a voltage and a code from 0 to 1023, got '$text'"
    }
    lappend levels [list [expr {double($vin)}] [scan $code %d]]
}

if {[llength $levels] < 3} {
    fail "$path holds [llength $levels] levels, at least 3 are needed"
}

# Fit the line through the endpoint levels
set levels [lsort -real -index 0 $levels]
lassign [lindex $levels 0] vin_low code_low
lassign [lindex $levels end] vin_high code_high
if {$vin_high == $vin_low} {
    fail "the endpoint levels share one input, $vin_low V"
}

# A transfer that falls or stays flat would fit a line of its own, so it is refused.
if {$code_high <= $code_low} {
    fail "code $code_high at $vin_high V is not above code $code_low at $vin_low V"
}
set slope [expr {double($code_high - $code_low) / ($vin_high - $vin_low)}]
puts [format "transfer_fit: %d levels, endpoint line %.3f codes/V through code %d at %.6f V" \
    [llength $levels] $slope $code_low $vin_low]

# Report every residual and the worst
set worst 0.0
puts "  vin_v        code  line_code  residual_lsb"
foreach level $levels {
    lassign $level vin code
    set line_code [expr {$code_low + $slope * ($vin - $vin_low)}]
    set residual [expr {$code - $line_code}]
    puts [format "  %+.6f  %5d  %9.3f  %+8.3f" $vin $code $line_code $residual]
    if {abs($residual) > $worst} {
        set worst [expr {abs($residual)}]
    }
}
puts [format "error_lsb = %.3f" $worst]

# Report the code at 0 V
foreach level $levels {
    lassign $level vin code
    if {$vin == 0.0} {
        puts "zero_code = $code"
        break
    }
}
