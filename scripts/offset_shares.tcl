#!/usr/bin/env tclsh
# Offset budget by share

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Devices whose mismatch stays on in each run, by block; every other device of the kit is matched
set shares {
    pair  {preamp {XM1 XM2}}
    loads {preamp {XRP XRN}}
    latch {latch *}
}

set samples [expr {[info exists env(SHARE_SAMPLES)] ? $env(SHARE_SAMPLES) : 30}]
set jobs [expr {[info exists env(SHARE_JOBS)] ? $env(SHARE_JOBS) : 2}]
set out build/offset_shares
file delete -force $out

# Read a netlist as logical lines, with continuation lines joined
proc read_lines {path} {
    set channel [open $path r]
    set lines {}
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Turn mismatch off inside every subcircuit, and back on around the listed devices
# A device keeps its mismatch inside a wrapper subcircuit that sets MC_MM_SWITCH again, because ngspice
# resolves the parameter through the instance hierarchy.
proc rewrite {lines keep} {
    set result {}
    set wrappers {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            lappend result $line ".param MC_MM_SWITCH=0"
            continue
        }
        if {[string index $first 0] eq "x" && [lsearch -exact $keep [lindex $fields 0]] >= 0} {
            set model [lsearch -glob $fields sky130_fd_pr__*]
            if {$model < 0} {
                error "[lindex $fields 0] is no device of the kit"
            }
            set name [lindex $fields 0]
            set nodes [lrange $fields 1 [expr {$model - 1}]]
            set pins {}
            for {set i 0} {$i < [llength $nodes]} {incr i} { lappend pins n$i }
            lappend wrappers ".subckt share_$name [join $pins]" ".param MC_MM_SWITCH=1" \
                "X$name [join $pins] [join [lrange $fields $model end]]" ".ends share_$name"
            lappend result "$name [join $nodes] share_$name"
            continue
        }
        lappend result $line
    }
    return [concat $result $wrappers]
}

# Write each share's copy of the blocks and its configuration
set summary {}
foreach {share where} $shares {
    lassign $where block devices
    set folder $out/$share
    file mkdir $folder
    foreach path [glob ip/*.sp] {
        set cell [file rootname [file tail $path]]
        set lines [read_lines $path]
        if {$cell eq $block && $devices eq "*"} {
            set text [join $lines \n]
        } else {
            set keep [expr {$cell eq $block ? $devices : {}}]
            set text [join [rewrite $lines $keep] \n]
        }
        set channel [open $folder/$cell.sp w]
        puts $channel $text
        close $channel
    }
    set channel [open signoff/kei_split.toml r]
    set config [read $channel]
    close $channel
    if {![regsub {schematic = "ip/\{cell\}.sp"} $config "schematic = \"$folder/{cell}.sp\"" config]} {
        puts stderr "offset_shares: signoff/kei_split.toml has no schematic key to redirect"
        exit 1
    }
    set channel [open $folder/kei_split.toml w]
    puts -nonewline $channel $config
    close $channel

    # Run the offset bench with that share alone, on the schematic array: the drawn array's extracted
    # netlist is not rewritten above, so its switches and capacitors would keep their mismatch in every share
    set command [list signoff sim $folder/kei_split.toml offset --corner tt --schematic --samples $samples -j $jobs --out $folder/run]
    puts "offset_shares: $share: [join $command]"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts "offset_shares: $share stopped: $output"
        exit 1
    }
    set log [open $folder/run.log w]
    puts $log $output
    close $log
    foreach line [split $output \n] {
        if {[regexp {^row offset} $line]} {
            lappend summary "$share: $line"
        }
    }
}

puts [join $summary \n]
