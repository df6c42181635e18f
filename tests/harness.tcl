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
