# kei-split split array layout

set root [pwd]
set netlist [file join $root ip split_dac.sp]
set build [file join $root build layout]
file mkdir $build
cd $build

# Read the devices of ip/split_dac.sp
set channel [open $netlist r]
set text [read $channel]
close $channel
set text [regsub -all {\n\+} $text " "]
set caps {}
set mos {}
foreach line [split $text \n] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} { continue }
    set fields [regexp -all -inline {\S+} $rest]
    set params [dict create]
    set nodes {}
    set model ""
    foreach field $fields {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
            dict set params $key $value
        } elseif {[string match sky130_fd_pr__* $field]} {
            set model [string range $field 14 end]
        } else {
            lappend nodes $field
        }
    }
    if {$model eq "cap_mim_m3_1"} {
        dict set caps $name [dict create top [lindex $nodes 0] bottom [lindex $nodes 1] \
            w [dict get $params w] l [dict get $params l]]
    } elseif {[regexp {^[np]fet_} $model]} {
        lassign $nodes d g s b
        dict set mos $name [dict create d $d g $g s $s b $b type $model \
            w [dict get $params w] l [dict get $params l]]
    }
}
puts "split_dac.tcl: [dict size $caps] capacitors and [dict size $mos] transistors in $netlist"
if {[dict size $caps] != 130 || [dict size $mos] != 60} {
    puts "split_dac.tcl: expected 130 capacitors and 60 transistors"
    quit -noprompt
}

# Snap to the 5 nm grid and paint in microns
proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# Place a generated device with its centre at x y
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move [um [expr {$x - ($x0 + $x1) / 2.0}]]um [um [expr {$y - ($y0 + $y1) / 2.0}]]um
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Draw the via stacks, centred at x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc label_on {layer name x0 y0 x1 y1 {port 0}} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Start the top cell
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal
load split_dac
units microns

# Take the unit size and the pitches from the netlist
set unit_w [dict get [dict get $caps CMP9_0] w]
set unit_l [dict get [dict get $caps CMP9_0] l]
set pitch_x [expr {$unit_w + 3.1}]
set pitch_y [expr {$unit_l + 2.6}]
set bridge_gap 1.5

# Assign the units of one region, symmetric about its centre
# Pairs of slots 15-k and 16+k take one net each, from the ruler sequence, so every even bit has its
# centroid at the region centre. The two single units share the middle pair.
proc region {counts} {
    set singles {}
    set evens {}
    foreach {net count} $counts {
        if {$count == 1} { lappend singles $net } else { lappend evens $net }
    }
    set slots [lrepeat 32 ""]
    lset slots 15 [lindex $singles 0]
    lset slots 16 [lindex $singles 1]
    for {set k 1} {$k < 16} {incr k} {
        set zeros 0
        while {($k >> $zeros) % 2 == 0} { incr zeros }
        lset slots [expr {15 - $k}] [lindex $evens $zeros]
        lset slots [expr {16 + $k}] [lindex $evens $zeros]
    }
    return $slots
}

# Assign an LSB region with its termination in slot 0, next to the bridge, and the rest about slot 16
# The bridge's bottom plate is the main node, and a switched LSB plate beside it would couple to the main
# node directly, at 32 times the weight that it has through the bridge. The termination does not switch
# during a conversion.
proc lsb_region {counts termination} {
    set evens {}
    foreach {net count} $counts {
        if {$count == 1} {
            if {$net ne $termination} { set single $net }
        } else {
            lappend evens $net
        }
    }
    set slots [lrepeat 32 ""]
    lset slots 0 $termination
    lset slots 16 $single
    for {set k 1} {$k < 16} {incr k} {
        set zeros 0
        while {($k >> $zeros) % 2 == 0} { incr zeros }
        lset slots [expr {16 - $k}] [lindex $evens $zeros]
        lset slots [expr {16 + $k}] [lindex $evens $zeros]
    }
    return $slots
}

# Count the units on each bottom net of one top net
proc counts {top} {
    global caps
    set result [dict create]
    dict for {name cap} $caps {
        if {[dict get $cap top] ne $top || [string match CB* $name]} { continue }
        dict incr result [dict get $cap bottom]
    }
    set sorted {}
    foreach {net count} [lsort -stride 2 -index 1 -integer -decreasing $result] {
        lappend sorted $net $count
    }
    return $sorted
}

# Lay out the slots of the P row (main, bridge, LSB) and turn them by 180 degrees for the N row
set p_main [region [counts TOPP]]
set p_lsb [lsb_region [counts LP] VSS]
set n_main [region [counts TOPN]]
set n_lsb [lsb_region [counts LN] BTN]
set p_row [concat $p_main BRIDGE $p_lsb]
set n_row [lreverse [concat $n_main BRIDGE $n_lsb]]

# Find column centres, with the ring in columns 0 and 66 and the bridge in column 33
proc column_x {column} {
    global pitch_x bridge_gap
    set x [expr {$column * $pitch_x}]
    if {$column >= 33} { set x [expr {$x + $bridge_gap}] }
    if {$column >= 34} { set x [expr {$x + $bridge_gap}] }
    return $x
}

# Find row centres: 0 N ring, 1 N array, 2 P array, 3 P ring
proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# Draw the units and the dummies
set stubs [dict create]
set serial 0
proc unit {name x y} {
    global unit_w unit_l
    place cap_mim_m3_1 $name $x $y w $unit_w l $unit_l
}

for {set column 0} {$column <= 66} {incr column} {
    set x [column_x $column]
    foreach row {0 3} {
        unit D[incr serial] $x [row_y $row]
    }
    if {$column == 0 || $column == 66} {
        foreach row {1 2} {
            unit D[incr serial] $x [row_y $row]
        }
    }
}

# Tie every dummy's plates together on metal 3 and metal 4, as one ring
set left [expr {[column_x 0] - 2.93}]
set right [expr {[column_x 66] + 2.93}]
foreach row {0 3} {
    set y [row_y $row]
    rect m3 $left [expr {$y - 2.2}] $right [expr {$y + 2.2}]
    rect m4 $left [expr {$y - 2.2}] $right [expr {$y + 2.2}]
}
foreach column {0 66} {
    set x [column_x $column]
    rect m3 [expr {$x - 2.93}] [expr {[row_y 0] - 2.2}] [expr {$x + 2.93}] [expr {[row_y 3] + 2.2}]
    rect m4 [expr {$x - 2.93}] [expr {[row_y 0] - 2.2}] [expr {$x + 2.93}] [expr {[row_y 3] + 2.2}]
}

# Shield the P row from the N row with a VSS line on metal 4
set shield_y [expr {([row_y 1] + [row_y 2]) / 2.0}]
rect m4 $left [expr {$shield_y - 0.5}] $right [expr {$shield_y + 0.5}]

# Find the capacitor instance names of each bottom net
foreach side {P N} {
    foreach top [list TOP$side L$side] {
        dict for {name cap} $caps {
            if {[dict get $cap top] ne $top || [string match CB* $name]} { continue }
            dict lappend pool($side) [dict get $cap bottom] $name
        }
    }
}

# Draw the array units, each with its bottom-plate stub toward its own side's channel
# The stub leaves metal 3 by via2 at the outer corner of the plate, where no capm lies above.
set strap_x [dict create]
foreach side {P N} row {2 1} slots [list $p_row $n_row] sign {1 -1} {
    set y [row_y $row]
    for {set slot 0} {$slot < 65} {incr slot} {
        set column [expr {$slot + 1}]
        set x [column_x $column]
        set net [lindex $slots $slot]
        if {$net eq "BRIDGE"} { continue }
        set names [dict get $pool($side) $net]
        set name [lindex $names 0]
        dict set pool($side) $net [lrange $names 1 end]
        unit $name $x $y
        set stub_x [expr {$x + 1.74}]
        set stub_y [expr {$y + $sign * 1.64}]
        via2 $stub_x $stub_y
        dict lappend stubs $side,$net [list $stub_x $stub_y]
        dict set strap_x $side,$slot $x
        rect m4 [expr {$x - 1.63}] [expr {$y + $sign * 1.7}] [expr {$x + 0.17}] [expr {$y + $sign * 3.2}]
    }
}

# Draw the bridges, bottom plate toward the main array
foreach side {P N} row {2 1} sign {1 -1} {
    set cap [dict get $caps CB$side]
    set x [column_x 33]
    set y [row_y $row]
    place cap_mim_m3_1 CB$side $x $y w [dict get $cap w] l [dict get $cap l]
    set half [expr {[dict get $cap w] / 2.0}]
    set strap_y [expr {$y + $sign * 3.2}]
    if {$side eq "P"} {
        select cell CBP
        sideways
        select clear
        set strip [list [expr {$x - ($half + 0.91)}] [expr {$x - ($half + 0.43)}]]
        set top_x [expr {$x + 0.73}]
    } else {
        set strip [list [expr {$x + ($half + 0.43)}] [expr {$x + ($half + 0.91)}]]
        set top_x [expr {$x - 0.73}]
    }
    # Take the bottom plate's metal 4 strip and the top plate out to the straps
    rect m4 [lindex $strip 0] $y [lindex $strip 1] [expr {$strap_y + $sign * 0.4}]
    rect m4 [expr {$top_x - 0.9}] [expr {$y + $sign * 1.7}] [expr {$top_x + 0.9}] [expr {$strap_y + $sign * 0.4}]
    set bridge_pad($side) [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
    set bridge_top($side) $top_x
}

# Strap the top plates on metal 4 beside their row: main node up to the bridge strip, LSB node from the bridge top
# The two straps meet only end to end at the bridge, so no length of the LSB node runs beside the main node.
foreach side {P N} row {2 1} sign {1 -1} {
    set y [expr {[row_y $row] + $sign * 3.2}]
    set main_x {}
    set lsb_x {}
    for {set slot 0} {$slot < 65} {incr slot} {
        if {![dict exists $strap_x $side,$slot]} { continue }
        set x [expr {[dict get $strap_x $side,$slot] - 0.73}]
        set in_main [expr {($side eq "P") == ($slot < 32)}]
        if {$in_main} { lappend main_x $x } else { lappend lsb_x $x }
    }
    lappend main_x $bridge_pad($side)
    lappend lsb_x $bridge_top($side)
    set main_x [lsort -real $main_x]
    set lsb_x [lsort -real $lsb_x]
    set main_span($side) [list [expr {[lindex $main_x 0] - 0.9}] [expr {[lindex $main_x end] + 0.24}]]
    if {$side eq "N"} {
        set main_span($side) [list [expr {[lindex $main_x 0] - 0.24}] [expr {[lindex $main_x end] + 0.9}]]
    }
    set lsb_span($side) [list [expr {[lindex $lsb_x 0] - 0.9}] [expr {[lindex $lsb_x end] + 0.9}]]
    rect m4 [lindex $main_span($side) 0] [expr {$y - 0.4}] [lindex $main_span($side) 1] [expr {$y + 0.4}]
    rect m4 [lindex $lsb_span($side) 0] [expr {$y - 0.4}] [lindex $lsb_span($side) 1] [expr {$y + 0.4}]
    set strap($side) $y
}

# Sort the switches into the main group and the LSB group of each side
proc column_net {device} {
    foreach terminal {d s} {
        set net [dict get $device $terminal]
        if {[regexp {^(B[PN][0-9]|BS|BT|TOP|L[PN]$)} $net]} { return $net }
    }
    error "no array-side terminal"
}

proc in_main {net} {
    if {[regexp {^B[PN]([0-9])$} $net -> bit]} { return [expr {$bit >= 5}] }
    return [regexp {^(BS|TOP)} $net]
}

foreach side {P N} {
    set group($side,main) {}
    set group($side,lsb) {}
}
dict for {name device} $mos {
    set net [column_net $device]
    set side [expr {[regexp {^(BP|BSP|TOPP|LP)} $net] ? "P" : "N"}]
    lappend group($side,[expr {[in_main $net] ? "main" : "lsb"}]) $name
}

# Stack the channel and the switch row outward from the ring
set bus_pitch 1.2
foreach side {P N} {
    foreach part {main lsb} {
        set nets {}
        foreach name $group($side,$part) {
            set net [column_net [dict get $mos $name]]
            if {[regexp {^B} $net] && [lsearch $nets $net] < 0} { lappend nets $net }
        }
        set buses($side,$part) [lsort $nets]
    }
}
set most 0
foreach key [array names buses] {
    if {[llength $buses($key)] > $most} { set most [llength $buses($key)] }
}
set u_pad [expr {1.2 + $most * $bus_pitch + 1.0}]
set u_stack [expr {$u_pad + 1.6}]
set u_row [expr {$u_stack + 0.45}]

# Put the rails above the tallest device
proc device_size {device} {
    set w [dict get $device w]
    set l [dict get $device l]
    set pmos [string match pfet* [dict get $device type]]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.57 : 0.545)}]
    set ring_x [expr {$l / 2.0 + 0.63}]
    set margin [expr {$pmos ? 0.35 : 0.295}]
    return [list [expr {2 * ($ring_x + $margin)}] [expr {2 * ($ring_y + $margin)}] $ring_x $ring_y $pmos]
}
set tallest 0
dict for {name device} $mos {
    set height [lindex [device_size $device] 1]
    if {$height > $tallest} { set tallest $height }
}
set u_gate [expr {$u_row + $tallest + 0.5}]
set rails_p {VSS VREF VCM VINP GP TOPSW TOPG}
set rails_n {VSS VREF VDD VCM VINN GN TOPSWB TOPG}
set rail_pitch 1.4
set u_rail0 [expr {$u_gate + 1.2}]
set u_port [expr {$u_rail0 + max([llength $rails_p], [llength $rails_n]) * $rail_pitch + 0.8}]

# Map a side's local frame (u outward from the ring edge) to the drawing
set base(P) [expr {[row_y 3] + 3.6}]
set base(N) [expr {[row_y 0] - 3.6}]
set sense(P) 1
set sense(N) -1
proc gy {side u} {
    global base sense
    return [expr {$base($side) + $sense($side) * $u}]
}
proc lrect {side layer x0 u0 x1 u1} {
    rect $layer $x0 [gy $side $u0] $x1 [gy $side $u1]
}

# Tie the ring's metal 3 out to each channel's VSS edge
foreach side {P N} row {3 0} {
    set edge [expr {[row_y $row] + $sense($side) * 2.2}]
    rect m3 $left $edge $right [gy $side 0.5]
}

# Draw a switch and its wires in the local frame of its side
set rail_x [dict create]
set bus_x [dict create]
set exit_x [dict create]
proc switch_device {side name cx} {
    global mos u_row u_stack u_gate u_pad u_rail0 u_port rail_pitch sense
    global rails_p rails_n rail_x bus_x exit_x
    set device [dict get $mos $name]
    lassign [device_size $device] width height ring_x ring_y pmos
    set w [dict get $device w]
    set l [dict get $device l]
    set net [column_net $device]
    set rail [expr {[dict get $device d] eq $net ? [dict get $device s] : [dict get $device d]}]
    set gate [dict get $device g]
    set body [dict get $device b]
    set rails [expr {$side eq "P" ? $rails_p : $rails_n}]
    set same [expr {$body eq $rail}]

    # Generate with the gate contact outward and one side of the ring contacted
    set outward [expr {$sense($side) > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set ring [expr {$same ? {viagl 100 viagr 0} : {viagl 0 viagr 100}}]
    set cu [expr {$u_row + $height / 2.0}]
    place [dict get $device type] $name $cx [gy $side $cu] w $w l $l nf 1 guard 1 {*}$outward {*}$ring

    set offset [expr {$pmos ? 0.18 : 0.155}]
    set diff_low [expr {$cu - $w / 2.0 - $offset}]
    set diff_high [expr {$cu + $w / 2.0 - $offset}]
    set strip_in [expr {$l / 2.0 + 0.03}]
    set strip_out [expr {$l / 2.0 + 0.26}]
    set ring_in [expr {$ring_x - 0.03}]
    set ring_out [expr {$ring_x + 0.2}]
    set ring_top [expr {$cu + $ring_y + 0.06}]
    set ring_low [expr {$cu - $ring_y - 0.06}]

    # Take the array-side terminal from the right strip down to a stack onto metal 4
    set stack_x [expr {$cx + $strip_in + 0.25}]
    lrect $side m1 [expr {$cx + $strip_in}] $diff_low [expr {$cx + $strip_out}] $u_stack
    lrect $side m1 [expr {$cx + $strip_in}] [expr {$u_stack - 0.2}] [expr {$stack_x + 0.2}] [expr {$u_stack + 0.2}]
    via1 $stack_x [gy $side $u_stack]
    via2 $stack_x [gy $side $u_stack]
    via3 $stack_x [gy $side $u_stack]
    if {[regexp {^(TOP|L)} $net]} {
        lrect $side m4 [expr {$stack_x - 0.2}] $u_pad [expr {$stack_x + 0.2}] $u_stack
        via4 $stack_x [gy $side $u_pad]
        dict lappend exit_x $side,$net $stack_x
    } else {
        dict lappend bus_x $side,$net $stack_x
    }

    # Take the rail terminal from the left strip down and out to a vertical on metal 2
    set left_x [expr {$cx - $width / 2.0 - 0.35}]
    lrect $side m1 [expr {$cx - $strip_out}] $diff_low [expr {$cx - $strip_in}] [expr {$u_stack - 0.15}]
    lrect $side m1 [expr {$left_x - 0.16}] [expr {$u_stack - 0.15}] [expr {$cx - $strip_in}] [expr {$u_stack + 0.15}]
    if {$same} {
        lrect $side m1 [expr {$cx - $ring_out}] [expr {$u_stack - 0.15}] [expr {$cx - $ring_in}] $ring_top
    }
    via1 $left_x [gy $side $u_stack]
    set index [lsearch $rails $rail]
    set u_rail [expr {$u_rail0 + $index * $rail_pitch}]
    lrect $side m2 [expr {$left_x - 0.15}] $u_stack [expr {$left_x + 0.15}] $u_rail
    via2 $left_x [gy $side $u_rail]
    dict lappend rail_x $side,$rail $left_x

    # Run the gate outward to its rail or to the port edge
    lrect $side m1 [expr {$cx - 0.145}] [expr {$diff_high + 0.25}] [expr {$cx + 0.145}] $u_gate
    via1 $cx [gy $side $u_gate]
    set index [lsearch $rails $gate]
    if {$index >= 0} {
        set u_rail [expr {$u_rail0 + $index * $rail_pitch}]
        lrect $side m2 [expr {$cx - 0.15}] $u_gate [expr {$cx + 0.15}] $u_rail
        via2 $cx [gy $side $u_rail]
        dict lappend rail_x $side,$gate $cx
    } else {
        lrect $side m2 [expr {$cx - 0.15}] $u_gate [expr {$cx + 0.15}] $u_port
        label_on m2 $gate [expr {$cx - 0.15}] [gy $side [expr {$u_port - 0.3}]] [expr {$cx + 0.15}] [gy $side $u_port] 1
    }

    # Run a body of its own from the ring's right side to its rail
    if {!$same} {
        set body_x [expr {$cx + $ring_x + 0.085}]
        lrect $side m1 [expr {$cx + $ring_in}] $ring_low [expr {$cx + $ring_out}] $u_gate
        via1 $body_x [gy $side $u_gate]
        set index [lsearch $rails $body]
        set u_rail [expr {$u_rail0 + $index * $rail_pitch}]
        lrect $side m2 [expr {$body_x - 0.15}] $u_gate [expr {$body_x + 0.15}] $u_rail
        via2 $body_x [gy $side $u_rail]
        dict lappend rail_x $side,$body $body_x
    }
    return $width
}

# Place each group from the start of its region
foreach side {P N} {
    foreach part {main lsb} {
        set span [expr {$part eq "main" ? $main_span($side) : $lsb_span($side)}]
        set cx [expr {[lindex $span 0] + 2.0}]
        foreach name $group($side,$part) {
            set width [lindex [device_size [dict get $mos $name]] 0]
            set cx [expr {$cx + $width / 2.0}]
            switch_device $side $name $cx
            set cx [expr {$cx + $width / 2.0 + 2.2}]
        }
    }
}

# Run the top-plate and LSB-node exits on metal 5 from the strap to the switch pads, over a VSS shield
foreach side {P N} row {2 1} {
    foreach net [list TOP$side L$side] {
        set xs [lsort -real [dict get $exit_x $side,$net]]
        set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set y $strap($side)
        via4 $x $y
        rect m5 [expr {$x - 0.8}] $y [expr {$x + 0.8}] [gy $side $u_pad]
        lrect $side m5 [expr {[lindex $xs 0] - 0.8}] [expr {$u_pad - 0.8}] [expr {[lindex $xs end] + 0.8}] [expr {$u_pad + 0.8}]
        lrect $side m4 [expr {$x - 1.3}] -1.6 [expr {$x + 1.3}] [expr {$u_pad - 1.05}]
    }
}

# Draw the bottom-plate stubs and the buses of each channel
foreach side {P N} {
    foreach part {main lsb} {
        set index 0
        foreach net $buses($side,$part) {
            set u [expr {1.2 + $index * $bus_pitch}]
            set xs {}
            foreach stub [dict get $stubs $side,$net] {
                lassign $stub x y
                rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [gy $side $u]
                via2 $x [gy $side $u]
                lappend xs $x
            }
            foreach x [dict get $bus_x $side,$net] {
                lrect $side m4 [expr {$x - 0.2}] $u [expr {$x + 0.2}] $u_stack
                via3 $x [gy $side $u]
                lappend xs $x
            }
            set xs [lsort -real $xs]
            lrect $side m3 [expr {[lindex $xs 0] - 0.3}] [expr {$u - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$u + 0.25}]
            label_on m3 $net [lindex $xs 0] [gy $side [expr {$u - 0.25}]] [expr {[lindex $xs 0] + 0.3}] [gy $side [expr {$u + 0.25}]]
            incr index
        }
    }
    # End the VSS stubs on the ring's metal 3
    if {[dict exists $stubs $side,VSS]} {
        foreach stub [dict get $stubs $side,VSS] {
            lassign $stub x y
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [gy $side 0.2]
            via2 $x [gy $side 0.2]
        }
    }
}

# Draw the rails, and join the shared ones of both sides at the right end
set shared {VSS VREF VCM TOPG}
set connector0 [expr {$right + 2.0}]
foreach side {P N} {
    set rails [expr {$side eq "P" ? $rails_p : $rails_n}]
    set index 0
    foreach rail $rails {
        set u [expr {$u_rail0 + $index * $rail_pitch}]
        set xs [lsort -real [dict get $rail_x $side,$rail]]
        set start [expr {[lindex $xs 0] - 0.4}]
        set end [expr {[lindex $xs end] + 0.4}]
        set k [lsearch $shared $rail]
        if {$k >= 0} { set end [expr {$connector0 + $k * 1.2 + 0.4}] }
        lrect $side m3 $start [expr {$u - 0.3}] $end [expr {$u + 0.3}]
        if {$side eq "P" || [lsearch $shared $rail] < 0} {
            label_on m3 $rail $start [gy $side [expr {$u - 0.3}]] [expr {$start + 0.6}] [gy $side [expr {$u + 0.3}]] 1
        }
        incr index
    }
}
set k 0
foreach rail $shared {
    set x [expr {$connector0 + $k * 1.2}]
    set up [gy P [expr {$u_rail0 + [lsearch $rails_p $rail] * $rail_pitch}]]
    set down [gy N [expr {$u_rail0 + [lsearch $rails_n $rail] * $rail_pitch}]]
    rect m2 [expr {$x - 0.2}] $down [expr {$x + 0.2}] $up
    via2 $x $up
    via2 $x $down
    if {$rail eq "VSS"} {
        foreach side {P N} {
            rect m3 $right [gy $side 0.0] [expr {$x + 0.4}] [gy $side 0.5]
            via2 $x [gy $side 0.25]
        }
    }
    incr k
}

# Label the top plates and the LSB nodes on their straps
foreach side {P N} {
    set y $strap($side)
    lassign $main_span($side) x0 x1
    label_on m4 TOP$side $x0 [expr {$y - 0.4}] [expr {$x0 + 0.8}] [expr {$y + 0.4}] 1
    lassign $lsb_span($side) x0 x1
    label_on m4 L$side [expr {$x1 - 0.8}] [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
}

# Write the views
select top cell
save split_dac
writeall force
gds write split_dac.gds
puts "split_dac.tcl: wrote [file join $build split_dac.gds]"
quit -noprompt
