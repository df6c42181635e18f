# Spectrum of a coherent sine record

set post_name spectrum
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc greatest_common_divisor {a b} {
    while {$b != 0} {
        set remainder [expr {$a % $b}]
        set a $b
        set b $remainder
    }
    return $a
}

# Transform a record in place, radix 2 with decimation in time
proc fft {real_name imaginary_name} {
    upvar 1 $real_name re $imaginary_name im
    set n [llength $re]

    # Put the record in bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
            set swap [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $swap
        }
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Take the twiddle factors once
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos(2.0 * $pi * $k / $n)}]
        lappend sines [expr {-sin(2.0 * $pi * $k / $n)}]
    }

    # Combine the butterflies, doubling the span each pass
    for {set span 1} {$span < $n} {set span [expr {$span * 2}]} {
        set stride [expr {$n / (2 * $span)}]
        for {set start 0} {$start < $n} {incr start [expr {2 * $span}]} {
            for {set k 0} {$k < $span} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $span}]
                set wr [lindex $cosines [expr {$k * $stride}]]
                set wi [lindex $sines [expr {$k * $stride}]]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
}

# Pick the codes file
set path [input_file codes.txt]

# Read the header and one code a line
set channel [open $path r]
set points ""
set cycles ""
set codes {}
set line_number 0
while {[gets $channel line] >= 0} {
    incr line_number
    set text [string trim $line]
    if {$text eq ""} {
        continue
    }
    if {[string index $text 0] eq "#"} {
        set words [regexp -all -inline {\S+} [string range $text 1 end]]
        set key [lindex $words 0]
        if {$key ni {points cycles}} {
            continue
        }
        if {[llength $words] != 2 || ![regexp {^[0-9]{1,9}$} [lindex $words 1]]} {
            close $channel
            fail "$path:$line_number: expected '# $key N', got '$text'"
        }
        if {[set $key] ne ""} {
            close $channel
            fail "$path:$line_number: '# $key' appears twice"
        }
        scan [lindex $words 1] %d $key
        continue
    }
    if {![regexp {^-?[0-9]{1,9}$} $text]} {
        close $channel
        fail "$path:$line_number: expected a code, got '$text'"
    }
    scan $text %d code
    if {$code < 0 || $code > 1023} {
        close $channel
        fail "$path:$line_number: code $code is outside 0 to 1023"
    }
    lappend codes $code
}
close $channel

# Check that the record is coherent and whole
foreach key {points cycles} {
    if {[set $key] eq ""} {
        fail "$path has no '# $key' line"
    }
}
if {$points < 16 || ($points & ($points - 1)) != 0} {
    fail "$path: $points points is not a power of 2 of at least 16"
}
if {$cycles < 1 || 2 * $cycles >= $points} {
    fail "$path: $cycles cycles must lie from 1 to under half of $points points"
}
if {[greatest_common_divisor $points $cycles] != 1} {
    fail "$path: $cycles cycles and $points points are not coprime"
}
if {[llength $codes] != $points} {
    fail "$path holds [llength $codes] codes, not $points"
}
puts "spectrum: $points points, $cycles cycles"

# Transform the codes, with no window because the record is coherent
set re $codes
set im [lrepeat $points 0.0]
fft re im

# Take the power of each bin up to Nyquist, one-sided, in LSB squared
set half [expr {$points / 2}]
set power {}
for {set bin 0} {$bin <= $half} {incr bin} {
    set magnitude [expr {([lindex $re $bin] ** 2 + [lindex $im $bin] ** 2) / double($points) ** 2}]
    if {$bin != 0 && $bin != $half} {
        set magnitude [expr {2.0 * $magnitude}]
    }
    lappend power $magnitude
}

# Split the signal from noise and distortion, leaving DC out
set signal [lindex $power $cycles]
set rest 0.0
set spur 0.0
set spur_bin 0
for {set bin 1} {$bin <= $half} {incr bin} {
    if {$bin == $cycles} {
        continue
    }
    set value [lindex $power $bin]
    set rest [expr {$rest + $value}]
    if {$value > $spur} {
        set spur $value
        set spur_bin $bin
    }
}
set harmonic_bin [expr {(3 * $cycles) % $points}]
if {$harmonic_bin > $half} {
    set harmonic_bin [expr {$points - $harmonic_bin}]
}
set harmonic [lindex $power $harmonic_bin]
if {$signal <= 0.0} {
    fail "$path: bin $cycles holds no signal"
}
if {$rest <= 0.0 || $harmonic <= 0.0} {
    fail "$path: the bins other than the signal hold no power, so the ratios are unbounded"
}

# Refer each bin to a full-scale sine of 512 LSB peak
set full_scale [expr {512.0 ** 2 / 2.0}]
set output [file join [file dirname $path] spectrum.txt]
if {[catch {
    set channel [open $output w]
    puts $channel "# bin dBFS, $points points, $cycles cycles, bins without power at -400"
    for {set bin 0} {$bin <= $half} {incr bin} {
        set value [lindex $power $bin]
        set level [expr {$value > 0.0 ? 10.0 * log10($value / $full_scale) : -400.0}]
        puts $channel [format "%d %.3f" $bin $level]
    }
    close $channel
} message]} {
    fail "cannot write $output: $message"
}
puts "spectrum: wrote $output"

set sndr [expr {10.0 * log10($signal / $rest)}]
puts [format "spectrum: signal %.3f dBFS, largest spur at bin %d, third harmonic at bin %d" \
    [expr {10.0 * log10($signal / $full_scale)}] $spur_bin $harmonic_bin]
puts [format "sndr_db = %.3f" $sndr]
puts [format "sfdr_db = %.3f" [expr {10.0 * log10($signal / $spur)}]]
puts [format "hd3_dbc = %.3f" [expr {10.0 * log10($harmonic / $signal)}]]
puts [format "enob_bits = %.3f" [expr {($sndr - 1.76) / 6.02}]]
