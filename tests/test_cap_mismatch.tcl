# Capacitor mismatch script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts cap_mismatch.tcl]
set cases [file join $root tests cases cap_mismatch]
set weight_cases [file join $root tests cases weights]
set failures 0

set result_figures {trials unit_sigma_pct dnl_sigma_msb_lsb dnl_worst_median_lsb dnl_worst_p95_lsb
    inl_worst_median_lsb inl_worst_p95_lsb}
source [file join $root tests harness.tcl]

# Compare figures within their tolerances, and the first trial's signed worst DNL with its code
proc expect_figures {name arguments expected {worst ""}} {
    lassign [run_script $arguments] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    foreach {key value tolerance} $expected {
        set got [figure $output $key]
        if {$got eq "" || abs($got - $value) > $tolerance} {
            lappend problems "$key '$got', expected $value within $tolerance"
        }
    }
    if {$worst ne ""} {
        lassign $worst value code
        if {![regexp {trial 1: worst DNL (\S+) LSB entering code (\d+)} $output -> got got_code]
                || abs($got - $value) > 0.0002 || $got_code != $code} {
            lappend problems "worst DNL of trial 1 not $value at code $code"
        }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
    return $output
}

# Hand calculations for one fixed error, with the mismatch off
# Cu = 2 fF/um2 x 4.15 um x 4.15 um = 34.445 fF, the LSB node holds C_L = 32 Cu + 36.8 fF = 1139.04 fF and
# the bridge is C_L / 31, so the LSB array adds C_L / 32 = 35.595 fF and each main node holds C_T = 1137.835 fF.
# One side's weights, in LSB of that side, are 2^k scaled by 1137.835 fF / C_T of the side, the bits of the
# LSB array also by 32 Cb / (C_L + Cb). The code's weight is the mean of the two sides, the LSB is a 1023rd
# of the sum, and the DNL at the MSB transition is (bit 9 - bits 8 to 0) / LSB - 1.
#
# P9 +1 %: C_T = 1143.346 fF, so the P side scales by 0.995180. Bit 9 is (517.12 x 0.995180 + 512) / 2 =
# 513.3137, the bits below (511 x 0.995180 + 511) / 2 = 509.7684, the LSB 1.0000803, DNL +2.54497.
# P9 -1 %: by the same steps, DNL -2.57015.
# PB +1 %: the LSB array weighs 32 x 1.01 Cb / (C_L + 1.01 Cb) = 1.0096845, C_T = 1138.180 fF, scale 0.999697.
# Bit 9 is 511.9225, the bits below ((480 + 31 x 1.0096845) x 0.999697 + 511) / 2 = 511.0727, the LSB
# 0.9999953, DNL -0.15021 at every carry into bits 5 to 9.
# NB -1 %: by the same steps, DNL +0.15039.
# NT +10 %: C_L grows by 3.4445 fF, the LSB array weighs 0.9970790, C_T = 1137.838 fF, scale 0.999997. Bit 9
# is 511.9992, the bits below 510.9540, the LSB 0.9999543, DNL +0.04532.
# PS +10 %: the sampling unit scales one side as a whole, which the endpoint LSB takes out, so DNL 0.
puts "test_cap_mismatch: hand calculations, mismatch off"
set fixed {--trials 2 --mismatch-factor 0}
expect_figures "MSB units 1 % large, P side" [concat $fixed --error P9=1] \
    {dnl_mean_msb_lsb 2.54497 0.0001 dnl_sigma_msb_lsb 0 0.00005 dnl_worst_median_lsb 2.54497 0.0001} {+2.5450 512}
expect_figures "MSB units 1 % small, P side" [concat $fixed --error P9=-1] \
    {dnl_mean_msb_lsb -2.57015 0.0001 dnl_worst_median_lsb 2.57015 0.0001} {-2.5702 512}
expect_figures "bridge 1 % large, P side" [concat $fixed --error PB=1] \
    {dnl_mean_msb_lsb -0.15021 0.0001 dnl_worst_median_lsb 0.15021 0.0001}
expect_figures "bridge 1 % small, N side" [concat $fixed --error NB=-1] \
    {dnl_mean_msb_lsb 0.15039 0.0001 dnl_worst_median_lsb 0.15039 0.0001}
expect_figures "termination 10 % large, N side" [concat $fixed --error NT=10] \
    {dnl_mean_msb_lsb 0.04532 0.0001 dnl_worst_median_lsb 0.04532 0.0001}
expect_figures "sampling unit 10 % large, P side" [concat $fixed --error PS=10] \
    {dnl_mean_msb_lsb 0 0.00005 dnl_worst_median_lsb 0 0.00005 inl_worst_median_lsb 0 0.00005}
expect_figures "ideal array" $fixed \
    {unit_sigma_pct 0 0.00005 dnl_mean_msb_lsb 0 0.00005 dnl_sigma_msb_lsb 0 0.00005 dnl_worst_median_lsb 0 0.00005
     dnl_worst_p95_lsb 0 0.00005 inl_worst_median_lsb 0 0.00005 inl_worst_p95_lsb 0 0.00005} {+0.0000 0}

# Check the worst step picked in both orders, from steps files with the mismatch off
# Each low case is 0.8 mV off at bit 3, and each bit above it is off by the sum of the errors below it less
# 0.3 mV, all of one sign. The carry into code 8 is then the worst, and every later one is smaller and of the
# other sign. Each high case is 0.8 mV off at bit 9 and 0.3 mV off the other way at bit 3.
puts "test_cap_mismatch: worst step, steps files with the mismatch off"
foreach {file dnl code inl} {
    worst_low_positive.txt   +0.7449   8 0.5307
    worst_low_negative.txt   -0.7935   8 0.5653
    worst_high_positive.txt  +1.0990 512 0.5495
    worst_high_negative.txt  -1.1000 512 0.5500
} {
    expect_figures $file [concat $fixed --steps [file join $cases $file]] \
        [list dnl_worst_median_lsb [expr {abs($dnl)}] 0.0002 inl_worst_median_lsb $inl 0.0002] [list $dnl $code]
}
expect_figures "MSB one LSB short" [concat $fixed --steps [file join $weight_cases short_msb.txt]] \
    {dnl_mean_msb_lsb -1.0 0.0002 dnl_worst_median_lsb 1.0 0.0002 inl_worst_median_lsb 0.5 0.0002} {-1.0000 512}

# Compare the spread at the kit's sigma with its analytic value
# Per unit of relative error, the DNL at the MSB transition moves by (1 - 1/1023) x 32 / 2 for each of the
# 16 units of bit 9 and by -(1 + 1/1023) x 32 / 2 for each of the 15 units of bits 8 to 5. An LSB array unit
# moves it by -(1 + 1/1023) x (1 - g) / 2, the termination by (1 + 1/1023) x g / 2 and the bridge by
# -(1 + 1/1023) x 961 / 64, with g = 961 / (32 (32 + 36.8 fF / Cu)) = 0.908156. With unit sigma 0.11325 %
# and bridge sigma 0.10930 % on both sides, the sigma is 0.14456 LSB. The DNL is a sum of Gaussian errors, so the median of
# its magnitude is 0.6745 sigma (0.09751 LSB) and its 95th percentile 1.9600 sigma (0.28333 LSB).
puts "test_cap_mismatch: spread at the kit's sigma"
expect_figures "kit's sigma, default run" {} \
    {trials 1000 0 unit_sigma_pct 0.11325 0.00006 bridge_sigma_pct 0.10930 0.00006}
set output [expect_figures "MSB transition over 20000 trials" {--trials 20000} \
    {dnl_mean_msb_lsb 0 0.004 dnl_sigma_msb_lsb 0.14456 0.0043 dnl_median_msb_lsb 0.09751 0.0029
     dnl_p95_msb_lsb 0.28333 0.0085}]
foreach key {dnl_sigma_msb_lsb dnl_worst_median_lsb dnl_worst_p95_lsb inl_worst_median_lsb inl_worst_p95_lsb} {
    puts "    $key = [figure $output $key]"
}
expect_figures "around the steps of a short MSB" [list --trials 10000 --steps [file join $weight_cases short_msb.txt]] \
    {dnl_mean_msb_lsb -1.0 0.006 dnl_sigma_msb_lsb 0.14456 0.0043}

# Check the seed
puts "test_cap_mismatch: seed"
set first [lindex [run_script {--trials 50 --seed 7}] 1]
set again [lindex [run_script {--trials 50 --seed 7}] 1]
set other [lindex [run_script {--trials 50 --seed 8}] 1]
report "same seed, same figures" [expr {$first eq $again && [figure $first dnl_sigma_msb_lsb] ne ""}] \
    "outputs differ: $first / $again"
report "other seed, other figures" \
    [expr {[figure $other dnl_sigma_msb_lsb] ne "" && [figure $other dnl_sigma_msb_lsb] ne [figure $first dnl_sigma_msb_lsb]}] \
    "seed 8 gave the figures of seed 7: $other"

puts "test_cap_mismatch: inputs that must fail"
foreach {name arguments message} {
    "trials without a value"      {--trials}                 usage
    "trials not a number"         {--trials ten}             "--trials takes"
    "one trial"                   {--trials 1}               "--trials takes"
    "trials over the limit"       {--trials 1000001}         "--trials takes"
    "seed zero"                   {--seed 0}                 "--seed takes"
    "seed garbled"                {--seed 12a}               "--seed takes"
    "negative mismatch factor"    {--mismatch-factor -1}     "--mismatch-factor takes"
    "garbled mismatch factor"     {--mismatch-factor 1x}     "--mismatch-factor takes"
    "unknown group"               {--error X9=1}             "--error takes"
    "garbled error"               {--error P9=one}           "--error takes"
    "error of 100 %"              {--error PB=100}           "--error takes"
    "error without a value"       {--error P9}               "--error takes"
    "unknown option"              {--colour red}             usage
    "bare file name"              {steps.txt}                usage
} {
    expect_failure $name $arguments $message
}
expect_failure "missing steps file" [list --steps [file join $cases no_such_file.txt]] "cannot read"
foreach {file message} {
    missing_bit.txt     "no step for bit 0"
    repeated_bit.txt    "bit 3 appears twice"
    garbled_step.txt    "expected a bit from 0 to 9"
    garbled_fields.txt  "expected 'bit step_mv'"
    negative_step.txt   "not positive"
    bit_range.txt       "expected a bit from 0 to 9"
    empty.txt           "no step for bit 0"
} {
    expect_failure "steps file $file" [list --steps [file join $weight_cases $file]] $message
}
expect_failure "steps file with a huge step" [list --steps [file join $cases huge_step.txt]] \
    "expected a bit from 0 to 9"

finish test_cap_mismatch
