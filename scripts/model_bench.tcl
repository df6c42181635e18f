# Model bench

set started [clock seconds]
set here [file dirname [file normalize [info script]]]
source [file join $here model_blocks.tcl]
source [file join $here model.tcl]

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
lassign [blocks::run] params steps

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
puts "model bench: done in [expr {[clock seconds] - $started}] s"
