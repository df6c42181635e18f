# Real-number model runs

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        vref input_cm gain top_zero
        step_9 step_8 step_7 step_6 step_5 step_4 step_3 step_2 step_1 step_0
        cmp_offset cmp_noise ktc_noise tau_0 tau_1 tau_2
    }
}

# Write a parameters file from a dictionary that holds every name once
proc model_write_params {path values} {
    set text ""
    foreach name $model::names {
        if {![dict exists $values $name]} {
            error "model_write_params: no value for $name"
        }
        set value [dict get $values $name]
        # NaN makes expr fail, and infinity fails the bound
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e300}} finite] || !$finite} {
            error "model_write_params: $name = '$value' is not a finite number"
        }
        append text [format "%-10s %.12g\n" $name $value]
    }
    foreach name [dict keys $values] {
        if {$name ni $model::names} {
            error "model_write_params: unknown name $name"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Compile the model and its testbench into DIR/model.vvp, unless it is newer than both sources
proc model_build {dir} {
    set sources [list [file join $model::root model kei_split_model.sv] \
        [file join $model::root bench model_tb.sv]]
    set image [file join [file normalize $dir] model.vvp]
    if {[file exists $image]} {
        set fresh 1
        foreach source $sources {
            if {[file mtime $source] >= [file mtime $image]} {
                set fresh 0
            }
        }
        if {$fresh} {
            return $image
        }
    }
    file mkdir $dir
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s model_tb -o $image {*}$sources 2>@1} output]} {
        error "model_build: iverilog failed: $output"
    }
    if {![file exists $image]} {
        error "model_build: iverilog wrote no $image: $output"
    }
    if {$output ne ""} {
        puts $output
    }
    return $image
}

# Run the model testbench with its plusargs, echoing what it prints
proc model_run {dir arguments} {
    set image [model_build $dir]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model_run: vvp failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
        error "model_run: vvp reported an error: $output"
    }
    foreach line [split $output \n] {
        if {[string match model_tb:* $line]} {
            puts $line
        }
    }
    return $output
}

# Convert the 4096-point sine into DIR/codes.txt and return its path
proc model_sine {params dir {seed 1} {noise 1}} {
    set codes [file join [file normalize $dir] codes.txt]
    file delete $codes
    model_run $dir [list +params=[file normalize $params] +out=$codes +mode=sine \
        +points=4096 +cycles=2039 +rate=1e6 +dbfs=-0.5 +seed=$seed +noise=$noise]
    return $codes
}

# Convert a list of differential levels in V, held with no slope, and return their codes
proc model_levels {params dir levels {noise 0} {seed 1}} {
    set dir [file normalize $dir]
    file mkdir $dir
    set input [file join $dir model_levels.txt]
    set output [file join $dir model_codes.txt]
    set channel [open $input w]
    foreach level $levels {
        puts $channel $level
    }
    close $channel
    file delete $output
    model_run $dir [list +params=[file normalize $params] +out=$output +mode=levels +levels=$input \
        +seed=$seed +noise=$noise]

    # Read back one 'x_volts code' pair for each level
    set channel [open $output r]
    set codes {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            close $channel
            error "model_levels: unexpected line '$line' in $output"
        }
        lappend codes [lindex $line 1]
    }
    close $channel
    if {[llength $codes] != [llength $levels]} {
        error "model_levels: [llength $codes] codes for [llength $levels] levels in $output"
    }
    return $codes
}
