# Shared steps of the post script tests

# Run the script under test and return its exit status and output
proc run_script {arguments} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "  ok    $name"
    } else {
        incr failures
        puts "  FAIL  $name: $detail"
    }
}

# Read a figure printed as 'name = number'
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Expect the script to stop with the message and to print none of its result figures
proc expect_failure {name arguments message} {
    global result_figures
    lassign [run_script $arguments] status output
    set passed [expr {$status != 0 && [string match *$message* $output]}]
    foreach result $result_figures {
        if {[figure $output $result] ne ""} {
            set passed 0
        }
    }
    report $name $passed "exit status $status, output: $output"
}

# Print the verdict and exit with it
proc finish {test} {
    global failures
    if {$failures > 0} {
        puts "$test: $failures failed"
        exit 1
    }
    puts "$test: passed"
}
