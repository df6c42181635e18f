# Shared steps of the post scripts

proc fail {message} {
    global post_name
    puts stderr "$post_name: $message"
    exit 1
}

# Pick the input file, from the command line or else from the run folder
proc input_file {default} {
    global argv env post_name
    set kind [file rootname $default]
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "no $kind file given and SIGNOFF_DIR is not set"
        }
        set path [file join $env(SIGNOFF_DIR) $default]
    } else {
        fail "usage: tclsh $post_name.tcl ?[string toupper $kind]_FILE?"
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    puts "$post_name: reading $path"
    return $path
}

# Return the lines that are neither blank nor comments, as line numbers and trimmed texts
proc data_lines {path} {
    set channel [open $path r]
    set lines {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set text [string trim $line]
        if {$text ne "" && [string index $text 0] ne "#"} {
            lappend lines $line_number $text
        }
    }
    close $channel
    return $lines
}
