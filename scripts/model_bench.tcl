# Model bench

set started [clock seconds]
set here [file dirname [file normalize [info script]]]
source [file join $here model_blocks.tcl]

# Run a project script on a file and return its figure lines
proc figures {script path names} {
    if {[catch {exec [info nameofexecutable] [file join $::here $script] $path} output]} {
        blocks::fail "$script failed: $output"
    }
    set lines {}
    foreach name $names {
        if {![regexp -line "^$name = \\S+\$" $output line]} {
            blocks::fail "$script printed no $name"
        }
        lappend lines $line
    }
    return $lines
}

# Simulate the blocks at this corner
lassign [blocks::run] params steps values

# Convert the coherent sine, noise on with a fixed seed
puts "model bench: converting 4096 points of a -0.5 dBFS sine at 2039/4096 of 1 MS/s"
if {[catch {model_sine $params $env(SIGNOFF_DIR) 1 1} codes]} {
    blocks::fail $codes
}
foreach line [figures spectrum.tcl $codes {sndr_db sfdr_db hd3_dbc enob_bits}] {
    puts $line
}

# Report DNL and INL from the weights
foreach line [figures weights.tcl $steps {dnl_lsb inl_lsb}] {
    puts $line
}

# Split the SNDR into its terms: each term alone on an ideal converter of the same gain, with its noise
# power taken as the excess over the quantisation alone
set ideal $values
set unit [expr {[dict get $values gain] * 2.0 * [dict get $values vref] / 1024.0}]
for {set bit 0} {$bit < 10} {incr bit} {
    dict set ideal step_$bit [expr {$unit * (1 << $bit)}]
}
dict set ideal top_zero [expr {512.5 * $unit}]
foreach name {cmp_offset cmp_noise ktc_noise tau_0 tau_1 tau_2} {
    dict set ideal $name 0
}
set terms [dict create quantisation {} comparator {cmp_noise} sampled {ktc_noise} sampler {tau_0 tau_1 tau_2} \
    weights {top_zero step_9 step_8 step_7 step_6 step_5 step_4 step_3 step_2 step_1 step_0}]
set signal [expr {pow([dict get $values vref] * pow(10, -0.5 / 20), 2) / 2}]
puts "model bench: SNDR budget, each term alone, rms at the input"
dict for {term names} $terms {
    set case $ideal
    foreach name $names {
        dict set case $name [dict get $values $name]
    }
    set folder [file join $env(SIGNOFF_DIR) budget $term]
    file mkdir $folder
    model_write_params [file join $folder params.txt] $case
    if {[catch {model_sine [file join $folder params.txt] $folder 1 1} term_codes]} {
        blocks::fail $term_codes
    }
    regexp {= (\S+)$} [lindex [figures spectrum.tcl $term_codes sndr_db] 0] -> term_sndr
    set power [expr {$signal / pow(10, $term_sndr / 10)}]
    if {$term eq "quantisation"} {
        set quantisation $power
        puts [format "budget_quantisation_db = %.3f" $term_sndr]
        puts [format "budget_quantisation_uv = %.1f" [expr {sqrt($power) * 1e6}]]
    } else {
        set excess [expr {max(0.0, $power - $quantisation)}]
        puts [format "budget_%s_db = %.3f" $term $term_sndr]
        puts [format "budget_%s_uv = %.1f" $term [expr {sqrt($excess) * 1e6}]]
    }
}
puts "model bench: done in [expr {[clock seconds] - $started}] s"
