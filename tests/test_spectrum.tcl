# Spectrum script tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases spectrum]
set work [file join $root build tests spectrum]
set failures 0

set result_figures {sndr_db sfdr_db hd3_dbc enob_bits}
source [file join $root tests harness.tcl]

# Copy a case into a run folder of its own, as codes.txt, because the script writes beside its input
proc stage {file} {
    global cases work
    set dir [file join $work [file rootname $file]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $cases $file] [file join $dir codes.txt]
    return [file join $dir codes.txt]
}

# Read the codes, cycles and points of a record
proc read_record {path} {
    set codes {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^# (points|cycles) ([0-9]+)$} $line -> key value]} {
            set header($key) $value
        } elseif {[regexp {^[0-9]+$} $line]} {
            lappend codes $line
        }
    }
    close $channel
    return [list $codes $header(cycles) $header(points)]
}

# Take the one-sided power of one bin by its definition, with no FFT
proc bin_power {codes bin} {
    set n [llength $codes]
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set index 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $bin * $index / $n}]
        set re [expr {$re + $code * cos($phase)}]
        set im [expr {$im - $code * sin($phase)}]
        incr index
    }
    return [expr {2.0 * ($re ** 2 + $im ** 2) / double($n) ** 2}]
}

# Work out SNDR and HD3 from the signal bin, the harmonic bin and the variance of the record
proc direct_figures {path} {
    lassign [read_record $path] codes cycles points
    set mean 0.0
    foreach code $codes {
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / $points}]
    set variance 0.0
    foreach code $codes {
        set variance [expr {$variance + ($code - $mean) ** 2}]
    }
    set variance [expr {$variance / $points}]
    set harmonic [expr {(3 * $cycles) % $points}]
    if {$harmonic > $points / 2} {
        set harmonic [expr {$points - $harmonic}]
    }
    set signal [bin_power $codes $cycles]
    return [list \
        sndr_db [expr {10.0 * log10($signal / ($variance - $signal))}] \
        hd3_dbc [expr {10.0 * log10([bin_power $codes $harmonic] / $signal)}] \
        signal_dbfs [expr {10.0 * log10($signal / (512.0 ** 2 / 2.0))}]]
}

# Compare the printed figures with the direct ones, and with the figures by construction
proc expect_spectrum {name file designed spur_bin} {
    set path [stage $file]
    lassign [run_script [list $path]] status output
    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status: $output"
    }
    set direct [direct_figures $path]
    foreach key {sndr_db hd3_dbc} {
        set got [figure $output $key]
        if {$got eq "" || abs($got - [dict get $direct $key]) > 0.002} {
            lappend problems [format "%s '%s', %.4f by the direct transform" $key $got [dict get $direct $key]]
        }
    }
    foreach {key value tolerance} $designed {
        set got [figure $output $key]
        if {$got eq "" || abs($got - $value) > $tolerance} {
            lappend problems "$key '$got', expected $value within $tolerance"
        }
    }
    set sndr [figure $output sndr_db]
    set enob [figure $output enob_bits]
    if {$sndr eq "" || $enob eq "" || abs($enob - ($sndr - 1.76) / 6.02) > 0.001} {
        lappend problems "enob_bits '$enob' does not follow sndr_db '$sndr'"
    }
    if {$spur_bin ne "" && ![string match "*largest spur at bin $spur_bin,*" $output]} {
        lappend problems "largest spur not at bin $spur_bin"
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
    return $path
}

puts "test_spectrum: known answers"
# An ideal 10-bit quantiser at -0.5 dBFS gives 6.02 * 10 + 1.76 - 0.5 dB
set path [expect_spectrum "ideal quantiser at -0.5 dBFS" ideal.txt {sndr_db 61.46 0.1 enob_bits 9.92 0.02} ""]
expect_spectrum "the same, 12 codes low" offset.txt {sndr_db 61.46 0.1} ""
expect_spectrum "third harmonic at -50 dBc" hd3.txt {hd3_dbc -50 0.2 sfdr_db 50 0.2 sndr_db 49.7 0.2} 2021
expect_spectrum "largest spur at the higher bin" spur_high_bin.txt \
    {hd3_dbc -50 0.2 sfdr_db 50 0.2 sndr_db 48.5 0.2} 2021
expect_spectrum "largest spur at the lower bin" spur_low_bin.txt \
    {hd3_dbc -55 0.2 sfdr_db 50 0.2 sndr_db 48.5 0.2} 18
expect_spectrum "16 points" small.txt {} 7

puts "test_spectrum: spectrum.txt"
set spectrum [file join [file dirname $path] spectrum.txt]
set levels [dict create]
set problems {}
if {[catch {
    set channel [open $spectrum r]
    while {[gets $channel line] >= 0} {
        if {[string index $line 0] ne "#"} {
            dict set levels [lindex $line 0] [lindex $line 1]
        }
    }
    close $channel
} message]} {
    lappend problems $message
}
set direct [direct_figures $path]
if {[dict size $levels] != 2049} {
    lappend problems "[dict size $levels] bins, expected 2049"
}
if {![dict exists $levels 2039] || abs([dict get $levels 2039] - [dict get $direct signal_dbfs]) > 0.001
        || abs([dict get $levels 2039] + 0.5) > 0.01} {
    lappend problems "signal bin not at -0.5 dBFS"
}
report "ideal record: 2049 bins, signal at -0.5 dBFS" [expr {[llength $problems] == 0}] [join $problems "; "]

puts "test_spectrum: codes.txt from SIGNOFF_DIR"
set env(SIGNOFF_DIR) [file dirname [stage small.txt]]
lassign [run_script {}] status output
report "codes.txt in SIGNOFF_DIR" [expr {$status == 0 && [figure $output sndr_db] ne ""
    && [file exists [file join $env(SIGNOFF_DIR) spectrum.txt]]}] "exit status $status, output: $output"
unset env(SIGNOFF_DIR)
expect_failure "no file and no SIGNOFF_DIR" {} "SIGNOFF_DIR"

puts "test_spectrum: inputs that must fail"
expect_failure "missing file" [list [file join $work no_such_file.txt]] "cannot read"
expect_failure "two files" [list [stage small.txt] [stage ideal.txt]] "usage"
foreach {file message} {
    short.txt             "holds 15 codes, not 16"
    long.txt              "holds 17 codes, not 16"
    not_power.txt         "24 points is not a power of 2"
    not_coprime.txt       "are not coprime"
    cycles_range.txt      "under half of 16 points"
    garbled_code.txt      "expected a code, got '51x'"
    fractional_code.txt   "expected a code, got '512.0'"
    two_codes_a_line.txt  "expected a code, got '512 513'"
    garbled_header.txt    "expected '# points N'"
    no_points.txt         "no '# points' line"
    no_cycles.txt         "no '# cycles' line"
    repeated_header.txt   "'# cycles' appears twice"
    code_high.txt         "code 1024 is outside 0 to 1023"
    code_negative.txt     "code -1 is outside 0 to 1023"
    flat.txt              "holds no signal"
} {
    set path [stage $file]
    expect_failure $file [list $path] $message
    if {[file exists [file join [file dirname $path] spectrum.txt]]} {
        report "$file leaves no spectrum.txt" 0 "spectrum.txt written"
    }
}
file copy -force [file join $root tests cases empty.txt] [file join $work empty.txt]
expect_failure empty.txt [list [file join $work empty.txt]] "no '# points' line"

finish test_spectrum
