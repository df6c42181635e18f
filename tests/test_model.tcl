# Real-number model tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
set failures 0

set result_figures {}
source [file join $root tests harness.tcl]
source [file join $root scripts model.tcl]

set lsb [expr {2.4 / 1024}]
set pi [expr {acos(-1.0)}]
set amplitude [expr {1.2 * 10.0 ** (-0.5 / 20.0)}]
set omega [expr {2.0 * $pi * 2039 / 4096 * 1e6}]

# Ideal code of a held differential input, with the half-LSB shift that puts 0 V at 512
proc ideal_code {held} {
    global lsb
    set code [expr {int(floor($held / $lsb + 512.5))}]
    return [expr {min(1023, max(0, $code))}]
}

proc read_codes {path} {
    set codes {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] ne "#"} {
            lappend codes $line
        }
    }
    close $channel
    return $codes
}

# Convert levels given in LSB and compare with the expected codes
proc expect_levels {name file pairs} {
    global cases work lsb
    set levels {}
    set expected {}
    foreach {level code} $pairs {
        lappend levels [format %.12g [expr {$level * $lsb}]]
        lappend expected $code
    }
    if {[catch {model_levels [file join $cases $file] $work $levels} codes]} {
        report $name 0 $codes
        return
    }
    set problems {}
    foreach {level code} $pairs got $codes {
        if {$got != $code} {
            lappend problems "$level LSB gives $got, expected $code"
        }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

# Convert one level many times with noise on and compare the share of the upper code with the expected one
proc expect_share {name file level lower upper share} {
    global cases work lsb
    set count 2000
    if {[catch {model_levels [file join $cases $file] $work \
            [lrepeat $count [format %.12g [expr {$level * $lsb}]]] 1 5} codes]} {
        report $name 0 $codes
        return
    }
    set others [llength [lsearch -all -not -regexp $codes "^($lower|$upper)\$"]]
    set got [expr {double([llength [lsearch -all -exact $codes $upper]]) / $count}]
    report $name [expr {$others == 0 && abs($got - $share) < 0.03}] \
        [format "code %d in %.4f of %d conversions, expected %.4f; %d other codes" \
            $upper $got $count $share $others]
}

# Run the spectrum script on a codes file and return its output
proc spectrum {codes} {
    global script
    if {[catch {exec [info nameofexecutable] $script $codes 2>@1} output]} {
        return ""
    }
    return $output
}

# Expect a model run to stop with the message
proc expect_error {name message command} {
    set failed [catch {uplevel 1 $command} output]
    report $name [expr {$failed && [string match *$message* $output]}] "returned: $output"
}

# Build the model
if {[catch {model_build $work} image]} {
    report "model builds" 0 $image
    finish test_model
}

puts "test_model: known levels"
set ideal_levels {
    0 512  1 513  -1 511  0.49 512  -0.49 512  0.51 513  -0.51 511
    512 1023  -512 0  555 1023  -555 0  511 1023  510 1022  -511 1  -511.49 1  -511.51 0  -510.51 1  -510.49 2
    128 640  -298.67 213
}
expect_levels "ideal converter at unit gain" ideal.txt $ideal_levels
expect_levels "nominal converter, noise off" ../model_nominal.txt $ideal_levels
expect_levels "comparator offset of plus one LSB" offset.txt {0 513  -1 512  1 514  -0.51 512  -1.51 511}

puts "test_model: sampling delay on a sine, every code"
set tau_0 10e-9
set tau_1 4e-9
set tau_2 2e-9
set problems {}
if {[catch {read_codes [model_sine [file join $cases delay.txt] $work 1 0]} codes]} {
    lappend problems $codes
    set codes {}
}
# The differential held error is -(s/2)(tau(vp) + tau(vn)), with vp + vn = 1.2 V and vp^2 + vn^2 = 0.72 V^2 + x^2/2
set index 0
set wrong 0
foreach code $codes {
    set phase [expr {$omega * $index / 1e6}]
    set x [expr {$amplitude * sin($phase)}]
    set slope [expr {$amplitude * $omega * cos($phase)}]
    set held [expr {$x - $slope * ($tau_0 + $tau_1 * 0.6 + $tau_2 * (0.36 + $x * $x / 4.0))}]
    set expected [ideal_code $held]
    if {$code != $expected} {
        incr wrong
        if {$wrong <= 5} {
            lappend problems "sample $index: code $code, expected $expected"
        }
    }
    incr index
}
if {$index != 4096} {
    lappend problems "$index codes, expected 4096"
}
report "4096 codes with tau_0, tau_1 and tau_2 at a gain of 0.85" [expr {[llength $problems] == 0}] \
    "$wrong wrong: [join $problems {; }]"

puts "test_model: third harmonic of the square-law delay"
foreach {file tau_2} {tau2_40.txt 40e-9 tau2_46.txt 20e-9} {
    set expected [expr {20.0 * log10($tau_2 * $amplitude ** 2 * $omega / 16.0)}]
    if {[catch {model_sine [file join $cases $file] $work 1 0} codes]} {
        report $file 0 $codes
        continue
    }
    set got [figure [spectrum $codes] hd3_dbc]
    report [format "%s: HD3 %s dBc, expected %.2f" $file $got $expected] \
        [expr {$got ne "" && abs($got - $expected) < 1.0}] "hd3_dbc '$got'"
}

puts "test_model: noise"
# A level 0.1 LSB above the 511 to 512 threshold with 0.1 LSB of noise reads 512 in 84.13 % of conversions
expect_share "comparator noise of 0.1 LSB at a gain of 0.85" cmp_noise.txt -0.4 511 512 0.8413
expect_share "sampled noise of 0.1 LSB" ktc_noise.txt -0.4 511 512 0.8413
# The nominal noise adds to 0.2775 mV rms, or 0.1184 LSB, and 0.1 / 0.1184 = 0.845 gives 80.1 %
expect_share "comparator and sampled noise of the nominal case" ../model_nominal.txt -0.4 511 512 0.801

# One LSB of sampled noise adds to the quantisation noise of an LSB^2/12
set expected [expr {10.0 * log10($amplitude ** 2 / 2.0 / ($lsb ** 2 * (1.0 + 1.0 / 12.0)))}]
if {[catch {model_sine [file join $cases ktc_noise_lsb.txt] $work 3 1} codes]} {
    report "sampled noise of one LSB" 0 $codes
} else {
    set got [figure [spectrum $codes] sndr_db]
    report [format "sampled noise of one LSB: SNDR %s dB, expected %.2f" $got $expected] \
        [expr {$got ne "" && abs($got - $expected) < 0.5}] "sndr_db '$got'"
}

# Draw the same codes from the same seed
set levels {}
for {set index 0} {$index < 200} {incr index} {
    lappend levels [format %.9f [expr {-1.1 + 0.011 * $index + 0.0003}]]
}
set nominal [file join $root tests cases model_nominal.txt]
set first [model_levels $nominal $work $levels 1 7]
set again [model_levels $nominal $work $levels 1 7]
set other [model_levels $nominal $work $levels 1 8]
set quiet_7 [model_levels $nominal $work $levels 0 7]
set quiet_8 [model_levels $nominal $work $levels 0 8]
report "seed 7 twice gives the same codes" [expr {$first eq $again}] "codes differ"
report "seeds 7 and 8 give different codes" [expr {$first ne $other}] "codes equal"
report "noise off gives the same codes at any seed" [expr {$quiet_7 eq $quiet_8}] "codes differ"

puts "test_model: parameters files that must fail"
foreach {file message} {
    missing_name.txt    "step_4 is missing"
    repeated_name.txt   ":23: gain appears twice"
    unknown_name.txt    ":23: unknown name 'vcm'"
    garbled_value.txt   "the value of vref is not a finite number ('1.2V')"
    nan_value.txt       "the value of cmp_noise is not a finite number ('nan')"
    infinite_value.txt  "the value of tau_2 is not a finite number ('1e999')"
    bare_exponent.txt   "the value of ktc_noise is not a finite number ('1e-')"
    three_fields.txt    "expected 'name value', got 'gain       1 V/V'"
} {
    expect_error $file $message [list model_levels [file join $cases $file] $work {0}]
}
expect_error "empty file" "vref is missing" [list model_levels [file join $root tests cases empty.txt] $work {0}]
expect_error "missing file" "cannot read" [list model_levels [file join $cases no_such_file.txt] $work {0}]

puts "test_model: parameters written by model_write_params"
set values [dict create vref 1.2 input_cm 0.6 gain 1.0 top_zero [expr {512.5 * $lsb}] \
    cmp_offset 0 cmp_noise 0 ktc_noise 0 tau_0 0 tau_1 0 tau_2 0]
for {set bit 0} {$bit < 10} {incr bit} {
    dict set values step_$bit [expr {$lsb * (1 << $bit)}]
}
set written [model_write_params [file join $work written.txt] $values]
report "written ideal parameters convert 0 V and full scale" \
    [expr {[model_levels $written $work {0 1.2 -1.2}] eq {512 1023 0}}] "wrong codes"
expect_error "a missing name is not written" "no value for step_3" \
    [list model_write_params [file join $work bad.txt] [dict remove $values step_3]]
expect_error "an unknown name is not written" "unknown name vcm" \
    [list model_write_params [file join $work bad.txt] [dict replace $values vcm 0.9]]
expect_error "NaN is not written" "not a finite number" \
    [list model_write_params [file join $work bad.txt] [dict replace $values gain nan]]
expect_error "infinity is not written" "not a finite number" \
    [list model_write_params [file join $work bad.txt] [dict replace $values gain inf]]

puts "test_model: plusargs that must fail"
set levels_file [file join $work levels.txt]
set channel [open $levels_file w]
puts $channel "# two levels\n0\n\n0.5"
close $channel
set ideal [file join $cases ideal.txt]
set out [file join $work out.txt]
set sine [list +params=$ideal +out=$out +mode=sine +seed=1 +noise=0 +points=64 +cycles=5 +rate=1e6 +dbfs=-0.5]
set good [list +params=$ideal +out=$out +mode=levels +seed=1 +noise=0 +levels=$levels_file]
set failed [catch {exec vvp -n $image {*}$good 2>@1} output]
report "levels mode runs with every plusarg" [expr {!$failed && [read_codes $out] eq {{0 512} {0.5 725}}}] \
    "returned: $output"
foreach {name message arguments} [list \
    "no +params"          "+params= is missing"         [lrange $good 1 end] \
    "no +out"             "+out= is missing"            [lreplace $good 1 1] \
    "no +levels"          "+levels= is missing"         [lrange $good 0 end-1] \
    "no +seed"            "+seed= is missing"           [lreplace $good 3 3] \
    "mode square"         "neither sine nor levels"     [lreplace $good 2 2 +mode=square] \
    "noise 2"             "+noise=2 must be 0 or 1"     [lreplace $good 4 4 +noise=2] \
    "seed x"              "+seed=x is not a whole"      [lreplace $good 3 3 +seed=x] \
    "seed minus"          "+seed= is not a whole"       [lreplace $good 3 3 +seed=-] \
    "points 4k"           "+points=4k is not a whole"   [lreplace $sine 5 5 +points=4k] \
    "no +cycles"          "+cycles= is missing"         [lreplace $sine 6 6] \
    "cycles at half"      "under half of +points=64"    [lreplace $sine 6 6 +cycles=32] \
    "rate 1MHz"           "+rate=1MHz is not a finite"  [lreplace $sine 7 7 +rate=1MHz] \
    "dbfs above 0"        "above full scale"            [lreplace $sine 8 8 +dbfs=1] \
    "output folder gone"  "cannot write"                [lreplace $good 1 1 +out=[file join $work no_such_folder out.txt]] \
] {
    expect_error $name $message [list exec vvp -n $image {*}$arguments 2>@1]
}
foreach {name message text} {
    "level with a unit"   "the level '0.5V' is not a finite number"  "0\n0.5V"
    "two levels a line"   "expected one level in V, got '0 0.5'"     "0 0.5"
    "no level"            "holds no level"                           "# none"
} {
    set channel [open $levels_file w]
    puts $channel $text
    close $channel
    expect_error $name $message [list exec vvp -n $image {*}$good 2>@1]
}

finish test_model
