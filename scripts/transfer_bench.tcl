# Transfer bench, transistors beside the model

set started [clock seconds]
set here [file dirname [file normalize [info script]]]
source [file join $here model_blocks.tcl]

# Inline a deck's includes: cells come from the corner's netlist, other project files are copied in
# with $ROOT set, and each kit file is included once.
proc expand {path cells seen_name} {
    global env
    upvar 1 $seen_name seen
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set output {}
    foreach line $lines {
        set line [string map [list {$ROOT} $blocks::root {$PDK_ROOT} $env(PDK_ROOT)] $line]
        if {![regexp {^\.include\s+(\S+)\s*$} $line -> target]} {
            lappend output $line
            continue
        }
        if {[file pathtype $target] ne "absolute"} {
            set target [file normalize [file join [file dirname $path] $target]]
        }
        if {[dict exists $seen $target]} {
            continue
        }
        dict set seen $target 1
        set name [file rootname [file tail $target]]
        if {[file dirname $target] eq [file join $blocks::root ip] && $name in $cells} {
            continue
        }
        if {[string match $blocks::root/* $target]} {
            lappend output "* from [string range $target [string length $blocks::root/] end]"
            lappend output {*}[expand $target $cells seen]
        } else {
            lappend output ".include $target"
        }
    }
    return $output
}

# Read the names of the cells that the corner's netlist defines
proc netlist_cells {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line {(?i)^\.subckt\s+(\S+)} $text]
}

lassign [blocks::environment] directory header netlist
if {![info exists env(PDK_ROOT)]} {
    blocks::fail "PDK_ROOT is not set"
}

# Write the transistor deck: the bench with the corner's header and netlist
set cells {}
foreach {match name} [netlist_cells $netlist] {
    lappend cells $name
}
set seen [dict create]
set lines [expand [file join $blocks::root bench transfer.sp] $cells seen]
set deck [file join $directory transfer.sp]
set channel [open $deck w]
puts $channel [join [linsert [lrange $lines 1 end] 0 [lindex $lines 0] ".include $header" ".include $netlist"] "\n"]
close $channel

# Start the transistors, and run the model's blocks while they convert
puts "transfer bench: converting the 16 levels on transistors"
set transistors [blocks::start $deck]
lassign [blocks::run] params
puts "transfer bench: waiting for the transistors"
set log [blocks::finish $deck $transistors]
foreach name {zero_code invalid_codes lsb_node_min_v lsb_node_max_v} {
    puts [format "%s = %s" $name [blocks::figure $log $name transfer.sp]]
}

# Fit the transistors' levels
set levels_file [file join $directory levels.txt]
if {[catch {exec [info nameofexecutable] [file join $here transfer_fit.tcl] $levels_file} output]} {
    blocks::fail "transfer_fit failed: $output"
}
puts $output

# Convert the same levels on the model, noise off, with this corner's parameters
set levels {}
set transistor_codes {}
set channel [open $levels_file r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    lassign $line vin code
    lappend levels $vin
    lappend transistor_codes $code
}
close $channel
if {[llength $levels] != 16} {
    blocks::fail "$levels_file holds [llength $levels] levels, 16 are needed"
}
if {[catch {model_levels $params $directory [concat $levels 0.0] 0} model_codes]} {
    blocks::fail $model_codes
}

# Compare level by level
puts "transfer bench: model against transistors"
puts "  vin_v      transistors  model  difference"
set worst 0
set channel [open [file join $directory agreement.txt] w]
puts $channel "# vin_v transistor_code model_code"
foreach vin $levels transistor $transistor_codes model [lrange $model_codes 0 15] {
    set difference [expr {$model - $transistor}]
    puts [format "  %+.6f  %11d  %5d  %+10d" $vin $transistor $model $difference]
    puts $channel "$vin $transistor $model"
    if {abs($difference) > $worst} {
        set worst [expr {abs($difference)}]
    }
}
close $channel
puts "agreement_lsb = $worst"
puts "model_zero_code = [lindex $model_codes 16]"
puts "transfer bench: done in [expr {[clock seconds] - $started}] s"
