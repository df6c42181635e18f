# Datasheet plots from a sign-off run

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here linearity.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Pick the run folder and the output folder
set spec [file join $root build signoff kei_split spec]
set output [file join $root doc]
if {[llength $argv] >= 1} {
    set spec [file normalize [lindex $argv 0]]
}
if {[llength $argv] == 2} {
    set output [file normalize [lindex $argv 1]]
}
if {[llength $argv] > 2} {
    fail "usage: tclsh scripts/plots.tcl ?SPEC_FOLDER? ?OUTPUT_FOLDER?"
}
if {[catch {exec gnuplot --version}]} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

proc need {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

proc read_lines {path} {
    set channel [open [need $path] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*(#|$)} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Read a figure of a bench at a corner from the run's command log
proc figure {bench corner name} {
    global spec
    set log [need [file join $spec $bench $corner command.log]]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        fail "$log holds no $name"
    }
    return $value
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set work [file join $root build plots]
file mkdir $work $output
set terminal "set terminal pngcairo noenhanced size 640,400 font 'sans,10'"

# Find the worst corner of the model's SNDR and DNL
set worst_sndr ""
set worst_dnl ""
foreach corner $corners {
    set sndr [figure model $corner sndr_db]
    set dnl [figure model $corner dnl_lsb]
    if {$worst_sndr eq "" || $sndr < [lindex $worst_sndr 1]} {
        set worst_sndr [list $corner $sndr]
    }
    if {$worst_dnl eq "" || $dnl > [lindex $worst_dnl 1]} {
        set worst_dnl [list $corner $dnl]
    }
}

# Plot the model's spectrum at the worst corner
lassign $worst_sndr corner sndr
puts "plots: model spectrum at $corner, SNDR $sndr dB"
set rows {}
foreach line [read_lines [file join $spec model $corner spectrum.txt]] {
    lassign $line bin level
    lappend rows [list [expr {$bin * 1e3 / 4096.0}] $level]
}
write_data [file join $work spectrum.dat] $rows
gnuplot "$terminal
set output '[file join $output model_spectrum.png]'
set title 'Model, $corner, 4096 points, -0.5 dBFS at 497.8 kHz: SNDR $sndr dB'
set xlabel 'Frequency (kHz)'
set ylabel 'Level (dBFS)'
set yrange \[-140:5\]
set grid
plot '[file join $work spectrum.dat]' using 1:2 with lines lc rgb '#1f4e79' notitle"

# Plot DNL and INL from the weights at the corner with the largest DNL
lassign $worst_dnl corner dnl
puts "plots: DNL and INL at $corner, DNL $dnl LSB"
set steps {}
foreach line [read_lines [file join $spec model $corner steps.txt]] {
    lassign $line bit step
    dict set steps $bit $step
}
lassign [code_linearity $steps] lsb rows
write_data [file join $work linearity.dat] $rows
gnuplot "$terminal
set output '[file join $output model_linearity.png]'
set title 'DNL and INL from the extracted weights, $corner'
set xlabel 'Code'
set ylabel 'Error (LSB)'
set xrange \[0:1023\]
set grid
plot '[file join $work linearity.dat]' using 1:2 with steps lc rgb '#1f4e79' title 'DNL', \\
     '' using 1:3 with lines lc rgb '#c55a11' title 'INL'"

# Plot the 16 levels, transistors beside the model, against the ideal code at every corner
puts "plots: transfer levels at every corner"
set plot_lines {}
set colours {tt #1f4e79 ss_cold #2e75b6 ss_hot #c00000 ff_cold #548235 ff_hot #c55a11}
foreach corner $corners {
    set rows {}
    foreach line [read_lines [file join $spec transfer $corner agreement.txt]] {
        lassign $line vin transistor model
        set ideal [expr {512.0 + $vin * 1024.0 / 2.4}]
        lappend rows [list $vin [expr {$transistor - $ideal}] [expr {$model - $ideal}]]
    }
    write_data [file join $work levels_$corner.dat] [lsort -real -index 0 $rows]
    set colour [dict get $colours $corner]
    lappend plot_lines "'[file join $work levels_$corner.dat]' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$colour' title '$corner transistors'"
    lappend plot_lines "'[file join $work levels_$corner.dat]' using 1:3 with points pt 6 ps 1.2 lc rgb '$colour' title '$corner model'"
}
gnuplot "$terminal
set output '[file join $output transfer_levels.png]'
set title 'Code less the ideal code at the 16 levels, extracted array'
set xlabel 'Differential input (V)'
set ylabel 'Error (LSB)'
set key outside right font 'sans,8'
set grid
plot [join $plot_lines {, }]"

# Plot one conversion's top plates at typical
puts "plots: top plates of one conversion at tt"
set rows {}
foreach line [read_lines [file join $spec transfer tt top_plates.txt]] {
    lassign $line time clock - plus - minus
    if {$time >= 20.45e-6 && $time <= 20.85e-6} {
        lappend rows [list [expr {($time - 20.5e-6) * 1e9}] $clock $plus $minus]
    }
}
if {[llength $rows] < 100} {
    fail "the top-plate record holds too few points in its window"
}
write_data [file join $work top_plates.dat] $rows
gnuplot "$terminal
set output '[file join $output top_plates.png]'
set title 'Top plates during one conversion, tt, extracted array'
set xlabel 'Time from the hold edge (ns)'
set ylabel 'Voltage (V)'
set grid
plot '[file join $work top_plates.dat]' using 1:3 with lines lc rgb '#1f4e79' title 'TOPP', \\
     '' using 1:4 with lines lc rgb '#c55a11' title 'TOPN', \\
     '' using 1:(\$2 * 0.25 + 0.4) with lines dt 2 lc rgb '#7f7f7f' title 'CLK (scaled)'"

puts "plots: wrote model_spectrum.png, model_linearity.png, transfer_levels.png and top_plates.png in $output"
