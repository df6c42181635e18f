# Capacitor mismatch of the split array

set post_name cap_mismatch
source [file join [file dirname [file normalize [info script]]] post.tcl]

# Kit's MIM statistics
# These are the kit's own cap_mim_m3_1 parameters (combined models, section tt_mm): sw_mm_cmim, the sigma
# of one capacitor's relative error times the square root of its area in um2, and sw_cap_mim_ca and
# sw_cap_mim_dw, which make the area (w + dw) x (l + dw) at 2 fF/um2.
set matching 0.0047
set width_bias 0.15
set area_capacitance 2.0

# Drawn array, in um and fF
set unit_width 4.0
set bridge_width 4.15
set lsb_parasitic 36.8
set units {9 16 8 8 7 4 6 2 5 1 4 16 3 8 2 4 1 2 0 1}

set number {^[-+]?([0-9]{1,15}(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$}

proc usage {} {
    fail "usage: tclsh cap_mismatch.tcl ?--trials N? ?--seed N? ?--steps STEPS_FILE?\
        ?--mismatch-factor F? ?--error GROUP=PERCENT ...?"
}

# Read the options
set trials 1000
set seed 1
set steps_path ""
set factor 1.0
set fixed [dict create]
foreach side {P N} {
    foreach group {9 8 7 6 5 4 3 2 1 0 S T B} {
        dict set fixed $side$group 0.0
    }
}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {[llength $arguments] == 0} {
        usage
    }
    set arguments [lassign $arguments value]
    switch -- $option {
        --trials {
            if {![regexp {^[0-9]{1,7}$} $value] || [scan $value %d] < 2 || [scan $value %d] > 1000000} {
                fail "--trials takes a whole number from 2 to 1000000, got '$value'"
            }
            set trials [scan $value %d]
        }
        --seed {
            if {![regexp {^[0-9]{1,10}$} $value] || [scan $value %d] < 1 || [scan $value %d] > 2147483646} {
                fail "--seed takes a whole number from 1 to 2147483646, got '$value'"
            }
            set seed [scan $value %d]
        }
        --steps {
            set steps_path $value
        }
        --mismatch-factor {
            if {![regexp $number $value] || $value < 0 || $value > 100} {
                fail "--mismatch-factor takes a number from 0 to 100, got '$value'"
            }
            set factor [expr {double($value)}]
        }
        --error {
            if {![regexp {^([PN](?:[0-9]|S|T|B))=(.+)$} $value -> group percent]
                    || ![regexp $number $percent] || abs($percent) >= 100} {
                fail "--error takes GROUP=PERCENT, a group from P9..P0, PS, PT, PB, N9..N0, NS, NT, NB\
                    and a percentage under 100, got '$value'"
            }
            dict set fixed $group [expr {[dict get $fixed $group] + $percent / 100.0}]
        }
        default {
            usage
        }
    }
}

# Read the steps file by the rules of the weights post script, in bit order
source [file join [file dirname [file normalize [info script]]] linearity.tcl]
proc read_ordered_steps {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    puts "cap_mismatch: reading $path"
    set steps [read_steps $path]
    set ordered {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend ordered [dict get $steps $bit]
    }
    return $ordered
}

if {$steps_path ne ""} {
    set systematic [read_ordered_steps $steps_path]
}

# Derive the sigmas from the areas
set unit_area [expr {($unit_width + $width_bias) ** 2}]
set bridge_area [expr {($bridge_width + $width_bias) ** 2}]
set unit_sigma [expr {$factor * $matching / sqrt($unit_area)}]
set bridge_sigma [expr {$factor * $matching / sqrt($bridge_area)}]
set unit_capacitance [expr {$area_capacitance * $unit_area}]

# The bridge is taken at its exact value for the parasitic, so the nominal array is binary. The drawn bridge
# and its coupling to the main node are judged by the weights bench, whose steps can be given with --steps.
set bridge_capacitance [expr {(32 * $unit_capacitance + $lsb_parasitic) / 31.0}]

puts [format "cap_mismatch: unit %.2f um2, sigma %.4f %%; bridge %.2f um2, sigma %.4f %%" \
    $unit_area [expr {100 * $unit_sigma}] $bridge_area [expr {100 * $bridge_sigma}]]

# Draw a standard Gaussian by the polar method, keeping the second value of each pair
set spare ""
proc gauss {} {
    global spare
    if {$spare ne ""} {
        set value $spare
        set spare ""
        return $value
    }
    while {1} {
        set u [expr {2.0 * rand() - 1.0}]
        set v [expr {2.0 * rand() - 1.0}]
        set radius [expr {$u * $u + $v * $v}]
        if {$radius > 0.0 && $radius < 1.0} {
            break
        }
    }
    set scale [expr {sqrt(-2.0 * log($radius) / $radius)}]
    set spare [expr {$v * $scale}]
    return [expr {$u * $scale}]
}

# Return one capacitor, drawn or at its nominal value
proc capacitor {group nominal sigma} {
    global fixed drawing
    if {!$drawing} {
        return $nominal
    }
    return [expr {$nominal * (1.0 + $sigma * [gauss] + [dict get $fixed $group])}]
}

# Draw one side and return its bit weights at the main node, bit 0 first
proc side_weights {side} {
    global units unit_capacitance unit_sigma bridge_capacitance bridge_sigma lsb_parasitic
    foreach {bit count} $units {
        set bank($bit) 0.0
        for {set i 0} {$i < $count} {incr i} {
            set bank($bit) [expr {$bank($bit) + [capacitor $side$bit $unit_capacitance $unit_sigma]}]
        }
    }
    set sampling [capacitor ${side}S $unit_capacitance $unit_sigma]
    set termination [capacitor ${side}T $unit_capacitance $unit_sigma]
    set bridge [capacitor ${side}B $bridge_capacitance $bridge_sigma]

    set lsb_node [expr {$bank(4) + $bank(3) + $bank(2) + $bank(1) + $bank(0) + $termination + $lsb_parasitic}]
    set coupling [expr {$bridge / ($lsb_node + $bridge)}]
    set main_node [expr {$bank(9) + $bank(8) + $bank(7) + $bank(6) + $bank(5) + $sampling
        + $lsb_node * $coupling}]

    set weights {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set share [expr {$bit < 5 ? $coupling : 1.0}]
        lappend weights [expr {$bank($bit) * $share / $main_node}]
    }
    return $weights
}

# Add the two sides' weights
proc differential_weights {} {
    set weights {}
    foreach p [side_weights P] n [side_weights N] {
        lappend weights [expr {$p + $n}]
    }
    return $weights
}

# Return the MSB transition DNL, the worst DNL and the worst INL with their codes
# The step into a code whose lowest set bit is k is bit k less every bit below it, so the ten carries hold
# the worst DNL of all 1023 steps. With the LSB from the endpoints the bit errors sum to zero, and the worst
# level is the one of the heavy bits or the one of the light bits, whose sums differ only by rounding.
proc linearity {steps} {
    set lsb [expr {[tcl::mathop::+ {*}$steps] / 1023.0}]
    set below 0.0
    set dnl 0.0
    set dnl_code 0
    set heavy 0.0
    set heavy_code 0
    set light 0.0
    set light_code 0
    for {set bit 0} {$bit < 10} {incr bit} {
        set step [lindex $steps $bit]
        set carry [expr {($step - $below) / $lsb - 1.0}]
        if {abs($carry) > abs($dnl)} {
            set dnl $carry
            set dnl_code [expr {1 << $bit}]
        }
        if {$bit == 9} {
            set msb $carry
        }
        set below [expr {$below + $step}]
        set excess [expr {$step / $lsb - (1 << $bit)}]
        if {$excess > 0} {
            set heavy [expr {$heavy + $excess}]
            set heavy_code [expr {$heavy_code | (1 << $bit)}]
        } elseif {$excess < 0} {
            set light [expr {$light + $excess}]
            set light_code [expr {$light_code | (1 << $bit)}]
        }
    }

    # Report the lower of the two codes unless the other level is worse by more than rounding
    set inl $heavy
    set inl_code $heavy_code
    if {$light_code != 0 && (-$light > $heavy + 1e-9 || (-$light > $heavy - 1e-9 && $light_code < $heavy_code))} {
        set inl $light
        set inl_code $light_code
    }
    return [list $msb $dnl $dnl_code $inl $inl_code]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Take the nearest-rank 95th percentile
proc p95 {values} {
    set sorted [lsort -real $values]
    set rank [expr {int(ceil(0.95 * [llength $sorted]))}]
    return [lindex $sorted [expr {$rank - 1}]]
}

# Set the nominal weights
set drawing 0
set nominal [differential_weights]
set drawing 1

# Run the trials
if {$steps_path eq ""} {
    puts "cap_mismatch: $trials trials, seed $seed, around ideal weights"
} else {
    puts "cap_mismatch: $trials trials, seed $seed, around the steps of $steps_path"
}
# Tcl's own rand() is a fixed linear congruential generator, so a seed gives the same draws on every machine
expr {srand($seed)}
set msb_dnl {}
set worst_dnl {}
set worst_inl {}
for {set bit 0} {$bit < 10} {incr bit} {
    set bit_lsb($bit) {}
}
for {set trial 1} {$trial <= $trials} {incr trial} {
    set steps {}
    foreach weight [differential_weights] reference $nominal {
        lappend steps [expr {$weight / $reference}]
    }
    if {$steps_path ne ""} {
        set steps [lmap ratio $steps step $systematic {expr {$ratio * $step}}]
    } else {
        set steps [lmap ratio $steps bit {0 1 2 3 4 5 6 7 8 9} {expr {$ratio * (1 << $bit)}}]
    }

    lassign [linearity $steps] msb dnl dnl_code inl inl_code
    lappend msb_dnl $msb
    lappend worst_dnl [expr {abs($dnl)}]
    lappend worst_inl [expr {abs($inl)}]
    set lsb [expr {[tcl::mathop::+ {*}$steps] / 1023.0}]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend bit_lsb($bit) [expr {[lindex $steps $bit] / $lsb}]
    }
    if {$trial == 1} {
        puts [format "trial 1: worst DNL %+.4f LSB entering code %d, worst INL %+.4f LSB at code %d" \
            $dnl $dnl_code $inl $inl_code]
    }
}
puts "cap_mismatch: $trials trials done"

# Report the spread
for {set bit 9} {$bit >= 0} {incr bit -1} {
    puts [format "  bit %d: %.4f LSB, sigma %.4f LSB" $bit [mean $bit_lsb($bit)] [sigma $bit_lsb($bit)]]
}
set msb_magnitude [lmap value $msb_dnl {expr {abs($value)}}]
puts "trials = $trials"
puts [format "unit_sigma_pct = %.4f" [expr {100 * $unit_sigma}]]
puts [format "bridge_sigma_pct = %.4f" [expr {100 * $bridge_sigma}]]
puts [format "dnl_mean_msb_lsb = %.4f" [mean $msb_dnl]]
puts [format "dnl_sigma_msb_lsb = %.4f" [sigma $msb_dnl]]
puts [format "dnl_median_msb_lsb = %.4f" [median $msb_magnitude]]
puts [format "dnl_p95_msb_lsb = %.4f" [p95 $msb_magnitude]]
puts [format "dnl_worst_median_lsb = %.4f" [median $worst_dnl]]
puts [format "dnl_worst_p95_lsb = %.4f" [p95 $worst_dnl]]
puts [format "inl_worst_median_lsb = %.4f" [median $worst_inl]]
puts [format "inl_worst_p95_lsb = %.4f" [p95 $worst_inl]]
