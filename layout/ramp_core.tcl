# ramp_core layout

# Units are microns on the 5 nm grid. The array is mirrored about x = 0:
# side -1 is the left column, side +1 the right, and d is the distance from the axis.

set output [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/ramp_core.gds"}]

# Geometry
set strip_pitch 7.4
set sink_length 12.5
set sink_centres {8.04 22.52 36.02 50.50}
set tap_columns {15.28 43.26}
set cascode_centre 58.96
set steer_strap {60.56 60.86}
set switch_centre 61.96
set vcas_bus {58.66 59.26}
set ramp_bus {63.46 64.46}
set dump_bus {65.26 66.26}
set shield_bus {64.71 65.01}
set ring_side {66.96 67.56}
set edge 68.26
set ring_top {45.0 45.6}
set ramp_trunk {47.0 49.0}
set vbn_trunk {-48.0 -47.0}
set vcas_trunk {-50.0 -49.0}
set dump_trunk {-52.0 -51.0}
set plate_pitch_x 21.0
set plate_pitch_y 20.0
set plate_first_y 60.0

# Place units so that fine and coarse share one centroid in x and y.
# Slots run from the top (0) to the bottom (9); slots 4 and 5 hold the segments.
set placement {
    -1 0 unit fine_en0 fine_en_b0
    -1 1 unit coarse_en0 coarse_en_b0
    -1 2 unit coarse_en1 coarse_en_b1
    -1 3 unit fine_en1 fine_en_b1
    -1 4 0.32 fixed_en fixed_en_b
    -1 5 0.16 trim_en1 trim_en_b1
    -1 6 unit fine_en2 fine_en_b2
    -1 7 unit coarse_en2 coarse_en_b2
    -1 8 unit coarse_en3 coarse_en_b3
    -1 9 unit fine_en3 fine_en_b3
     1 0 unit coarse_en4 coarse_en_b4
     1 1 unit fine_en4 fine_en_b4
     1 2 unit fine_en5 fine_en_b5
     1 3 unit coarse_en5 coarse_en_b5
     1 4 0.32 trim_en2 trim_en_b2
     1 5 0.08 trim_en0 trim_en_b0
     1 6 unit coarse_en6 coarse_en_b6
     1 7 unit fine_en6 fine_en_b6
     1 8 unit fine_en7 fine_en_b7
     1 9 unit coarse_en7 coarse_en_b7
}

# Drawing helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xl [grid [expr {min($x1, $x2)}]]
    set xh [grid [expr {max($x1, $x2)}]]
    set yl [grid [expr {min($y1, $y2)}]]
    set yh [grid [expr {max($y1, $y2)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc side_rect {side layer d1 y1 d2 y2} {
    rect $layer [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2
}

# Paint a contact of at least its minimum size, with both metals padded round it.
proc via {type x y {width 0} {height 0}} {
    array set size {via1 0.26 via2 0.28 via3 0.32}
    array set below {via1 m1 via2 m2 via3 m3}
    array set above {via1 m2 via2 m3 via3 m4}
    set half_w [expr {max($width, $size($type)) / 2.0}]
    set half_h [expr {max($height, $size($type)) / 2.0}]
    set pad 0.1
    rect $below($type) [expr {$x - $half_w - $pad}] [expr {$y - $half_h - $pad}] \
        [expr {$x + $half_w + $pad}] [expr {$y + $half_h + $pad}]
    rect $above($type) [expr {$x - $half_w - $pad}] [expr {$y - $half_h - $pad}] \
        [expr {$x + $half_w + $pad}] [expr {$y + $half_h + $pad}]
    rect $type [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make
}

# Make each device once with the kit's generator, then place copies by their centre.
proc device_cell {kind args} {
    global device_cells
    set key "$kind $args"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$kind {*}$args]
    }
    return $device_cells($key)
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc nfet {w l x y} {
    place [device_cell sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0] $x $y
}

proc slot_y {slot} {
    global strip_pitch
    return [expr {(4.5 - $slot) * $strip_pitch}]
}

# The kit's nfet: source and drain metal sit from l/2 + 0.03 to l/2 + 0.26 off the centre,
# and the gate contact metal from w/2 + 0.16 to w/2 + 0.39.
proc bar_inner {l} { return [expr {$l / 2.0 + 0.03}] }
proc bar_outer {l} { return [expr {$l / 2.0 + 0.26}] }
proc gate_low {w} { return [expr {$w / 2.0 + 0.16}] }
proc gate_high {w} { return [expr {$w / 2.0 + 0.39}] }

# Draw the four series devices of a sink and the metal that joins them.
proc sink_stack {side yc w} {
    global sink_centres sink_length
    foreach d $sink_centres {
        nfet $w $sink_length [expr {$side * $d}] $yc
    }
    set half [expr {min(0.3, $w / 2.0)}]
    set inner [bar_inner $sink_length]
    for {set k 0} {$k < 3} {incr k} {
        set d1 [lindex $sink_centres $k]
        set d2 [lindex $sink_centres [expr {$k + 1}]]
        side_rect $side m1 [expr {$d1 + $inner}] [expr {$yc - $half}] [expr {$d2 - $inner}] [expr {$yc + $half}]
    }
}

# Draw one steered sink: the series stack, its cascode, the steering pair and their wires.
proc unit_strip {side slot size on_net off_net} {
    global sink_centres sink_length cascode_centre steer_strap switch_centre vcas_bus ramp_bus dump_bus edge
    set yc [slot_y $slot]
    if {$size eq "unit"} {
        set w 6
        set cascode_w 1
    } else {
        set w [expr {6 * $size}]
        set cascode_w 0.42
    }
    sink_stack $side $yc $w
    set first [lindex $sink_centres 0]
    set last [lindex $sink_centres end]
    set half [expr {min(0.3, $w / 2.0)}]

    # Tie the innermost source to the centre tap
    side_rect $side m1 0 [expr {$yc - $half}] [expr {$first - [bar_inner $sink_length]}] [expr {$yc + $half}]

    # Run the gate metal along the whole stack on both sides
    set gate_from [expr {$first - $sink_length / 2.0 + 0.02}]
    set gate_to [expr {$last + $sink_length / 2.0 - 0.02}]
    foreach sign {1 -1} {
        side_rect $side m1 $gate_from [expr {$yc + $sign * [gate_low $w]}] \
            $gate_to [expr {$yc + $sign * [gate_high $w]}]
    }

    # Cascode, fed from the outermost drain
    nfet $cascode_w 2 [expr {$side * $cascode_centre}] $yc
    set cascode_half [expr {min(0.2, $cascode_w / 2.0, $w / 2.0)}]
    side_rect $side m1 [expr {$last + [bar_inner $sink_length]}] [expr {$yc - $cascode_half}] \
        [expr {$cascode_centre - [bar_inner 2]}] [expr {$yc + $cascode_half}]

    # Take the cascode gate up to the vcas_ramp bus
    set pad_low [expr {$yc + [gate_low $cascode_w]}]
    side_rect $side m1 [expr {$cascode_centre - 0.25}] $pad_low [expr {$cascode_centre + 0.25}] [expr {$pad_low + 0.5}]
    via via1 [expr {$side * $cascode_centre}] [expr {$pad_low + 0.25}]

    # Steering pair: ramp switch above, dump switch below
    set steer_from [expr {$cascode_centre + [bar_inner 2]}]
    set strap_in [lindex $steer_strap 0]
    set strap_out [lindex $steer_strap 1]
    side_rect $side m1 $steer_from [expr {$yc - $cascode_half}] $strap_out [expr {$yc + $cascode_half}]
    side_rect $side m1 $strap_in [expr {$yc - 1.7}] $strap_out [expr {$yc + 1.7}]
    foreach sign {1 -1} {
        nfet 0.42 0.15 [expr {$side * $switch_centre}] [expr {$yc + $sign * 1.5}]
        side_rect $side m1 $strap_in [expr {$yc + $sign * 1.3}] [expr {$switch_centre - 0.105}] [expr {$yc + $sign * 1.7}]
    }

    # Widen the unused inner gate contacts of the pair to the metal1 minimum area
    foreach sign {1 -1} {
        side_rect $side m1 [expr {$switch_centre - 0.145}] [expr {$yc + $sign * 0.8}] \
            [expr {$switch_centre + 0.145}] [expr {$yc + $sign * 1.13}]
    }

    # Join the ramp switch to the ramp bus and the dump switch to the dump bus
    set ramp_x [expr {([lindex $ramp_bus 0] + [lindex $ramp_bus 1]) / 2.0}]
    set dump_x [expr {([lindex $dump_bus 0] + [lindex $dump_bus 1]) / 2.0}]
    side_rect $side m1 [expr {$switch_centre + 0.105}] [expr {$yc + 1.3}] [expr {$ramp_x + 0.2}] [expr {$yc + 1.7}]
    via via1 [expr {$side * $ramp_x}] [expr {$yc + 1.5}]
    side_rect $side m1 [expr {$switch_centre + 0.105}] [expr {$yc - 1.7}] [expr {$dump_x + 0.2}] [expr {$yc - 1.3}]
    via via1 [expr {$side * $dump_x}] [expr {$yc - 1.5}]

    # Bring each switch gate out to a port at the edge
    foreach sign {1 -1} net [list $on_net $off_net] {
        side_rect $side m1 [expr {$switch_centre - 0.145}] [expr {$yc + $sign * 1.87}] \
            [expr {$switch_centre + 0.145}] [expr {$yc + $sign * 3.0}]
        side_rect $side m1 [expr {$switch_centre - 0.145}] [expr {$yc + $sign * 2.7}] \
            $edge [expr {$yc + $sign * 3.0}]
        port_label $net m1 [expr {$side * ($edge - 0.4)}] [expr {$yc + $sign * 2.7}] \
            [expr {$side * $edge}] [expr {$yc + $sign * 3.0}]
    }
}

# Draw a dummy stack with every terminal on one metal plate to vss.
proc dummy_strip {side slot} {
    global sink_centres sink_length
    set yc [slot_y $slot]
    sink_stack $side $yc 6
    side_rect $side m1 0 [expr {$yc - [gate_high 6]}] [expr {[lindex $sink_centres end] + [bar_outer $sink_length]}] \
        [expr {$yc + [gate_high 6]}]
}

# Start the top cell
puts "ramp_core: drawing the unit array"
cellname create ramp_core
load ramp_core

# Units, segments and dummies
foreach {side slot size on_net off_net} $placement {
    unit_strip $side $slot $size $on_net $off_net
}
foreach side {-1 1} {
    dummy_strip $side -1
    dummy_strip $side 10
}

# Fill the gate metal between neighbouring units into one bar
set sink_first [lindex $sink_centres 0]
set sink_last [lindex $sink_centres end]
foreach side {-1 1} {
    foreach slot {0 1 2 6 7 8} {
        set yc [slot_y $slot]
        side_rect $side m1 [expr {$sink_first - $sink_length / 2.0 + 0.02}] [expr {$yc - [gate_low 6]}] \
            [expr {$sink_last + $sink_length / 2.0 - 0.02}] [expr {$yc - $strip_pitch + [gate_low 6]}]
    }
}

# Strap the gate bars of every stack to vbn_ramp over the middle of each device
set strap_top [expr {[slot_y 0] + [gate_high 6]}]
set strap_bottom [expr {[slot_y 9] - 3.6}]
foreach side {-1 1} {
    foreach d $sink_centres {
        side_rect $side m1 [expr {$d - 0.25}] $strap_bottom [expr {$d + 0.25}] $strap_top
    }
}

# Substrate ring and centre tap
puts "ramp_core: drawing the substrate taps"
set ring_low [lindex $ring_top 0]
set ring_high [lindex $ring_top 1]
set ring_mid [expr {($ring_low + $ring_high) / 2.0}]
set side_low [lindex $ring_side 0]
set side_high [lindex $ring_side 1]
set side_mid [expr {($side_low + $side_high) / 2.0}]
foreach sign {1 -1} {
    rect psd [expr {-$side_high}] [expr {$sign * $ring_low}] $side_high [expr {$sign * $ring_high}]
    rect li [expr {-$side_high}] [expr {$sign * $ring_low}] $side_high [expr {$sign * $ring_high}]
    rect psc [expr {-$side_mid - 0.085}] [expr {$sign * ($ring_mid - 0.085)}] \
        [expr {$side_mid + 0.085}] [expr {$sign * ($ring_mid + 0.085)}]
    rect mcon [expr {-$side_mid + 0.3}] [expr {$sign * ($ring_mid - 0.085)}] \
        [expr {$side_mid - 0.3}] [expr {$sign * ($ring_mid + 0.085)}]
    rect m1 [expr {-$side_high}] [expr {$sign * ($ring_low - 0.1)}] $side_high [expr {$sign * ($ring_high + 0.1)}]
    rect psd [expr {$sign * $side_low}] [expr {-$ring_high}] [expr {$sign * $side_high}] $ring_high
    rect li [expr {$sign * $side_low}] [expr {-$ring_high}] [expr {$sign * $side_high}] $ring_high
    rect psc [expr {$sign * ($side_mid - 0.085)}] [expr {-$ring_mid}] [expr {$sign * ($side_mid + 0.085)}] $ring_mid
}
# Tap columns in the gaps of the series stacks keep every device within 15 um of a tap (LU.2).
foreach d $tap_columns {
    foreach side {-1 1} {
        side_rect $side psd [expr {$d - 0.3}] [expr {-$ring_high}] [expr {$d + 0.3}] $ring_high
        side_rect $side li [expr {$d - 0.3}] [expr {-$ring_high}] [expr {$d + 0.3}] $ring_high
        side_rect $side psc [expr {$d - 0.085}] [expr {-$ring_mid}] [expr {$d + 0.085}] $ring_mid
    }
}
rect psd -0.3 [expr {-$ring_high}] 0.3 $ring_high
rect li -0.3 [expr {-$ring_high}] 0.3 $ring_high
rect psc -0.085 [expr {-$ring_mid}] 0.085 $ring_mid
rect mcon -0.085 [expr {-$ring_mid + 0.3}] 0.085 [expr {$ring_mid - 0.3}]
rect m1 -0.3 [expr {-$ring_high - 0.1}] 0.3 [expr {$ring_high + 0.1}]

# Vertical buses
puts "ramp_core: drawing the buses"
set top_unit [slot_y 0]
set bottom_unit [slot_y 9]
set ramp_x [expr {([lindex $ramp_bus 0] + [lindex $ramp_bus 1]) / 2.0}]
set dump_x [expr {([lindex $dump_bus 0] + [lindex $dump_bus 1]) / 2.0}]
set trunk_mid_ramp [expr {([lindex $ramp_trunk 0] + [lindex $ramp_trunk 1]) / 2.0}]
set trunk_mid_vbn [expr {([lindex $vbn_trunk 0] + [lindex $vbn_trunk 1]) / 2.0}]
set trunk_mid_vcas [expr {([lindex $vcas_trunk 0] + [lindex $vcas_trunk 1]) / 2.0}]
set trunk_mid_dump [expr {([lindex $dump_trunk 0] + [lindex $dump_trunk 1]) / 2.0}]
set vbn_exit [lindex $sink_centres 1]
foreach side {-1 1} {
    side_rect $side m2 [lindex $ramp_bus 0] [expr {$bottom_unit + 1.2}] [lindex $ramp_bus 1] [lindex $ramp_trunk 1]
    via via2 [expr {$side * $ramp_x}] $trunk_mid_ramp 0.8 1.4
    side_rect $side m2 [lindex $dump_bus 0] [lindex $dump_trunk 0] [lindex $dump_bus 1] [expr {$top_unit - 1.2}]
    via via2 [expr {$side * $dump_x}] $trunk_mid_dump 0.8 0.6
    side_rect $side m2 [lindex $vcas_bus 0] [lindex $vcas_trunk 0] [lindex $vcas_bus 1] [expr {$top_unit + 1.3}]
    via via2 [expr {$side * $cascode_centre}] $trunk_mid_vcas 0.4 0.6
    via via1 [expr {$side * $vbn_exit}] [expr {$strap_bottom + 0.23}]
    side_rect $side m2 [expr {$vbn_exit - 0.3}] [lindex $vbn_trunk 0] [expr {$vbn_exit + 0.3}] [expr {$strap_bottom + 0.4}]
    via via2 [expr {$side * $vbn_exit}] $trunk_mid_vbn 0.4 0.6
}

# Shield the ramp bus from the dump bus, which carries the supply's ripple, with a vss line
set shield_x [expr {([lindex $shield_bus 0] + [lindex $shield_bus 1]) / 2.0}]
foreach side {-1 1} {
    side_rect $side m2 [lindex $shield_bus 0] [expr {-$ring_mid}] [lindex $shield_bus 1] $ring_mid
    foreach sign {1 -1} {
        via via1 [expr {$side * $shield_x}] [expr {$sign * $ring_mid}]
    }
}

# Horizontal trunks that join the two columns
rect m3 [expr {-[lindex $ramp_bus 1]}] [lindex $ramp_trunk 0] [lindex $ramp_bus 1] [lindex $ramp_trunk 1]
rect m3 [expr {-$vbn_exit - 0.3}] [lindex $vbn_trunk 0] [expr {$vbn_exit + 0.3}] [lindex $vbn_trunk 1]
rect m3 [expr {-[lindex $vcas_bus 1]}] [lindex $vcas_trunk 0] [lindex $vcas_bus 1] [lindex $vcas_trunk 1]
rect m3 [expr {-[lindex $dump_bus 1]}] [lindex $dump_trunk 0] [lindex $dump_bus 1] [lindex $dump_trunk 1]

# Ramp capacitor: sixteen plates in one 4 x 4 block on the array's axis
puts "ramp_core: drawing the ramp capacitor"
# Contact each top plate through a centre strip of a quarter of its width. Extraction counts
# metal4 over a plate as coupling to the bottom plate, though the top plate screens it.
set plate [device_cell sky130_fd_pr__cap_mim_m3_1 w 17.21 l 17.21 ccov 25]
# The kit's plate sits 0.73 um left of its cell origin.
set plate_offset 0.73
set plate_centres {}
for {set column 0} {$column < 4} {incr column} {
    lappend plate_centres [expr {($column - 1.5) * $plate_pitch_x}]
}
set plate_rows {}
for {set row 0} {$row < 4} {incr row} {
    lappend plate_rows [expr {$plate_first_y + $row * $plate_pitch_y}]
}
foreach x $plate_centres {
    foreach y $plate_rows {
        place $plate [expr {$x + $plate_offset}] $y
    }
}

# Join the bottom plates into one vss sheet and tie it down to the ring
set sheet_left [expr {[lindex $plate_centres 0] + $plate_offset - 9.535 - 0.2}]
set sheet_right [expr {[lindex $plate_centres end] + $plate_offset + 9.535 + 0.2}]
set sheet_bottom [expr {[lindex $ramp_trunk 1] + 1.2}]
set sheet_top [expr {[lindex $plate_rows end] + 8.805 + 0.3}]
rect m3 $sheet_left $sheet_bottom $sheet_right $sheet_top
foreach x {-30.0 30.0} {
    via via2 $x [expr {$sheet_bottom + 0.45}] 0.8 0.4
    rect m2 [expr {$x - 0.5}] [expr {$ring_low - 0.1}] [expr {$x + 0.5}] [expr {$sheet_bottom + 0.75}]
    via via1 $x $ring_mid 0.8 0.3
}

# Join the top plates with metal4 straps and drop them onto the ramp trunk at the axis
set strap_half 1.5
foreach x $plate_centres {
    rect m4 [expr {$x - $strap_half}] [lindex $ramp_trunk 0] [expr {$x + $strap_half}] [lindex $plate_rows end]
}
rect m4 [expr {[lindex $plate_centres 0] - $strap_half}] [lindex $ramp_trunk 0] \
    [expr {[lindex $plate_centres end] + $strap_half}] [lindex $ramp_trunk 1]
via via3 0 $trunk_mid_ramp 6.0 1.4

# Ports
puts "ramp_core: labelling the ports"
port_label ramp m3 -1.0 [lindex $ramp_trunk 0] 1.0 [lindex $ramp_trunk 1]
port_label dump m3 -1.0 [lindex $dump_trunk 0] 1.0 [lindex $dump_trunk 1]
port_label vcas_ramp m3 -1.0 [lindex $vcas_trunk 0] 1.0 [lindex $vcas_trunk 1]
port_label vbn_ramp m3 -1.0 [lindex $vbn_trunk 0] 1.0 [lindex $vbn_trunk 1]
port_label vss m1 -1.0 [expr {-$ring_high - 0.1}] 1.0 [expr {-$ring_low + 0.1}]

# Write the layout
file mkdir [file dirname $output]
select top cell
set bounds [box values]
puts [format "ramp_core: %.2f x %.2f um" [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
gds write $output
puts "ramp_core: wrote $output"
quit -noprompt
