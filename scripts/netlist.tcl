# Netlist helpers for the generators

# Write one MOS line with its diffusion areas
proc mos {name d g s b type w {l 0.15} {note ""}} {
    set ad [format %.3f [expr {$w * 0.29}]]
    set pd [format %.2f [expr {2 * ($w + 0.29)}]]
    set line "X$name $d $g $s $b sky130_fd_pr__$type w=$w l=$l ad=$ad as=$ad pd=$pd ps=$pd"
    if {$note ne ""} { append line " ; $note" }
    return $line
}

# List the switch-control ports that the drivers and the array share
proc switch_ports {} {
    set ports {}
    foreach group {PP NP PN NN} {
        for {set bit 9} {$bit >= 0} {incr bit -1} { lappend ports $group$bit }
    }
    return [concat $ports {NSP PSN PTN NTN}]
}

# Write a .subckt line with its continuation lines, ten ports a line
proc subckt_header {name ports first} {
    set lines [list ".subckt $name [join [lrange $ports 0 [expr {$first - 1}]]]"]
    for {set i $first} {$i < [llength $ports]} {incr i 10} {
        lappend lines "+ [join [lrange $ports $i [expr {$i + 9}]]]"
    }
    return $lines
}

# Write the netlist to the file named on the command line, or to the default
proc write_netlist {lines default} {
    global argc argv
    set file [expr {$argc > 0 ? [lindex $argv 0] : $default}]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $file"
}
