# Crossings of the specification's ranges

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Slow process at the high supply and fast process at the low supply, each at both temperature ends
    # with the passives on the process's own side, then the two crossings of passives against transistors
    variable crossings {
        ss_cold_hv    {process ss vdd 1.98 temp -40 res high cap high}
        ss_hot_hv     {process ss vdd 1.98 temp 125 res high cap high}
        ff_cold_lv    {process ff vdd 1.62 temp -40 res low cap low}
        ff_hot_lv     {process ff vdd 1.62 temp 125 res low cap low}
        ss_cold_hv_rc {process ss vdd 1.98 temp -40 res low cap low}
        ff_hot_lv_rc  {process ff vdd 1.62 temp 125 res high cap high}
    }
}

proc corners::names {} {
    variable crossings
    return [dict keys $crossings]
}

proc corners::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corners::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a copy of a configuration with every crossing added as a corner, and any extra text after it
# The runs outside CI share the cores with other work, so each long bench gets two hours of wall time
# in place of its CI limit.
proc corners::scratch_config {source target {extra ""}} {
    variable crossings
    variable root
    set path [file join $root $source]
    if {![file readable $path]} {
        error "$source is missing"
    }
    set text [regsub -all -line {^minutes = [0-9]+$} [slurp $path] {minutes = 120}]
    dict for {name corner} $crossings {
        append text "\n\[\[corner\]\]\nname = \"$name\"\n"
        dict for {key value} $corner {
            append text [expr {[string is double $value] ? "$key = $value\n" : "$key = \"$value\"\n"}]
        }
        append text "params = {vref = 1.2}\n"
    }
    append text $extra
    file mkdir [file dirname $target]
    spit $target $text
    return $target
}
