# Flow figure helpers

# Return the worst slack of OpenSTA path ends, in ns
proc worst_slack {paths} {
    if {[llength $paths] == 0} {
        error "no timing paths found"
    }
    set worst {}
    foreach path $paths {
        set slack [expr {[$path slack] * 1e9}]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Return the latest data arrival of OpenSTA path ends, in ns
proc latest_arrival {paths} {
    if {[llength $paths] == 0} {
        error "no timing paths found"
    }
    set latest {}
    foreach path $paths {
        set arrival [expr {[$path data_arrival_time] * 1e9}]
        if {$latest eq {} || $arrival > $latest} {
            set latest $arrival
        }
    }
    return $latest
}

# Read the violations left after the last detailed-route iteration from the stage's metrics
proc route_violations {metrics} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $metrics]
    if {[llength $found] != 2} {
        error "the metrics hold [expr {[llength $found] / 2}] violation counts, expected one"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "the violation count is not a count: '$count'"
    }
    return $count
}
