# scrim-preamp fold block layout

# Paint metal1 to metal3 over a rectangle, with vias 0.1 um inside it
proc fold_stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3} {
        paint_rect $layer $x1 $y1 $x2 $y2
    }
    foreach via {via1 via2} {
        paint_rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Strap every other source/drain strip of a finger row with metal2
# The generator puts strip k of an nf-finger row at (k - nf/2) pitch from the device centre.
proc fold_strap {cx nf pitch first y1 y2 x1 x2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        paint_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    paint_rect metal2 $x1 $y1 $x2 $y2
}

# Join the gate pads of one contact row with a metal1 bar
proc fold_gate_bar {y x1 x2} {
    paint_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Take a gate row out of its ring on metal2, from a pad at x_pad to a metal1 line
# The ring carries metal1 on every side, so the gate crosses it one layer up.
proc fold_gate_exit {y x_pad line} {
    lassign $line line_x1 line_x2
    paint_rect via1 [expr {$x_pad - 0.13}] [expr {$y - 0.16}] [expr {$x_pad + 0.13}] [expr {$y + 0.16}]
    paint_rect metal2 $x_pad [expr {$y - 0.13}] [expr {$x_pad < $line_x1 ? $line_x2 : $line_x1}] [expr {$y + 0.13}]
    paint_rect via1 $line_x1 [expr {$y - 0.13}] $line_x2 [expr {$y + 0.13}]
}

proc draw_scrim_fold {} {
    # size the sink rings
    # One row of 64 fingers per ring keeps every diffusion within 15 um of a tap (LU.2).
    set sink_nf 64
    set sink_rings 3
    set sink_w 15
    set sink_l 2.5
    set sink_pitch [expr {$sink_l + 0.29}]
    set sink_half_x [expr {$sink_nf / 2 * $sink_pitch + 0.655}]
    set sink_half_y [expr {$sink_w / 2.0 + 0.87}]
    set sink_gate_y [expr {$sink_w / 2.0 + 0.275}]
    set ring_gap 0.6

    # size the cascode
    set casc_nf 16
    set casc_pitch 0.79
    set casc_half_x [expr {$casc_nf / 2 * $casc_pitch + 0.655}]
    set casc_half_y 10.87
    set casc_gate_y 10.275

    # size the resistor array, with a dummy at each end
    set res_count 50
    set res_pitch 1.89
    set res_half_x [expr {($res_count - 1) / 2.0 * $res_pitch + 1.355}]
    set res_half_y 21.73

    # set the columns
    # Each vss bus covers the metal1 of the rings' sides, which ends 0.2 um inside their outer edge.
    set fold_bus {0 5}
    set casc_line {5.5 6.5}
    set device_left 9.0
    set vss_left [list 7.0 [expr {$device_left + 0.2}]]
    set device_right [expr {$device_left + 2 * $sink_half_x}]
    set vss_right [list [expr {$device_right - 0.2}] [expr {$device_right + 2.0}]]
    set source_bus [list [expr {$device_right + 3.0}] [expr {$device_right + 7.0}]]
    set sinkg_line [list [expr {$device_right + 8.0}] [expr {$device_right + 9.0}]]

    # set the rows
    set res_x [expr {$device_left + $res_half_x}]
    set res_y [expr {1.0 + $res_half_y}]
    set sink_x [expr {$device_left + $sink_half_x}]
    set sink_rows {}
    set y [expr {$res_y + $res_half_y + 1.54 + $sink_half_y}]
    for {set ring 0} {$ring < $sink_rings} {incr ring} {
        lappend sink_rows $y
        set y [expr {$y + 2 * $sink_half_y + $ring_gap}]
    }
    set sink_top [expr {[lindex $sink_rows end] + $sink_half_y}]
    set casc_x [expr {$device_left + $casc_half_x}]
    set casc_y [expr {$sink_top + 1.51 + $casc_half_y}]
    set top [expr {$casc_y + $casc_half_y + 1.0}]

    # draw and place the devices
    # The side contacts stop short of the corners, where they would crowd the top and bottom rows (mcon.2).
    set ring_vias {viagb 100 viagt 100 viagl 90 viagr 90}
    device_cell scrim_fold_res sky130_fd_pr__res_high_po_1p41 \
        [list w 1.41 l 38 nx $res_count {*}$ring_vias] scrim_fold
    device_cell scrim_fold_sink sky130_fd_pr__nfet_01v8 \
        [list w $sink_w l $sink_l nf $sink_nf m 1 {*}$ring_vias] scrim_fold
    device_cell scrim_fold_cascode sky130_fd_pr__nfet_01v8 \
        [list w 20 l 0.5 nf $casc_nf {*}$ring_vias] scrim_fold
    place_cell scrim_fold_res $res_x $res_y
    foreach yc $sink_rows {
        place_cell scrim_fold_sink $sink_x $yc
    }
    place_cell scrim_fold_cascode $casc_x $casc_y

    # strap the resistor ends
    set res_first [expr {$res_x - $res_half_x + 1.355}]
    set res_last [expr {$res_first + ($res_count - 1) * $res_pitch}]
    set bottom_end [list [expr {$res_y - 21.05}] [expr {$res_y - 18.945}]]
    set top_end [list [expr {$res_y + 18.945}] [expr {$res_y + 21.05}]]
    fold_stack [expr {$res_first - 0.655}] [lindex $bottom_end 0] [expr {$res_last + 0.655}] [lindex $bottom_end 1]
    fold_stack [expr {$res_first + $res_pitch - 0.655}] [lindex $top_end 0] [expr {$res_last - $res_pitch + 0.655}] [lindex $top_end 1]
    paint_rect metal3 [expr {$res_last - $res_pitch}] [lindex $top_end 0] [lindex $source_bus 1] [lindex $top_end 1]

    # Short each dummy end to end on metal2, so that LVS drops it.
    foreach x [list $res_first $res_last] {
        paint_rect via1 [expr {$x - 0.5}] [expr {[lindex $top_end 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $top_end 1] - 0.1}]
        paint_rect metal2 [expr {$x - 0.6}] [lindex $bottom_end 0] [expr {$x + 0.6}] [lindex $top_end 1]
    }

    # run the vss buses up both sides of the rings
    # The bottom bar joins both buses and the resistor ring's lower side to the vss port on metal3.
    set ring_bottom [expr {$res_y - $res_half_y}]
    set casc_top [expr {$casc_y + $casc_half_y}]
    fold_stack [expr {$device_left - 0.1}] [expr {$ring_bottom - 0.165}] \
        [lindex $vss_right 1] [expr {$ring_bottom + 0.335}]
    paint_rect metal1 [lindex $vss_left 0] [expr {$ring_bottom - 0.165}] [lindex $vss_left 1] [expr {$casc_top + 0.03}]
    paint_rect metal1 [lindex $vss_right 0] [expr {$ring_bottom - 0.165}] [lindex $vss_right 1] [expr {$sink_top + 0.03}]

    # tie the resistor ring's right side to the right bus
    set res_right [expr {$res_x + $res_half_x}]
    paint_rect metal1 [expr {$res_right - 0.2}] [expr {$res_y - 1.0}] [lindex $vss_right 0] [expr {$res_y + 1.0}]

    # join neighbouring rings across their gaps
    set res_top [expr {$res_y + $res_half_y}]
    set ring_edges [list [list [expr {$res_top - 0.2}] [expr {[lindex $sink_rows 0] - $sink_half_y + 0.2}]]]
    foreach lower [lrange $sink_rows 0 end-1] upper [lrange $sink_rows 1 end] {
        lappend ring_edges [list [expr {$lower + $sink_half_y - 0.2}] [expr {$upper - $sink_half_y + 0.2}]]
    }
    foreach edges $ring_edges {
        paint_rect metal1 [lindex $vss_left 0] [lindex $edges 0] [lindex $vss_right 1] [lindex $edges 1]
    }

    # tie the cascode ring to the top sink ring, with a bus up its right side
    set casc_right_edge [expr {$casc_x + $casc_half_x}]
    paint_rect metal1 [lindex $vss_left 0] [expr {$sink_top - 0.2}] [expr {$casc_right_edge + 1.0}] \
        [expr {$casc_y - $casc_half_y + 0.2}]
    paint_rect metal1 [expr {$casc_right_edge - 0.2}] [expr {$sink_top - 0.2}] [expr {$casc_right_edge + 1.0}] \
        [expr {$casc_top + 0.03}]

    # strap the sink rows
    # The even strips, which include both ends, are the sources, as the schematic's as and ad assume.
    set strip_left [expr {$sink_x - $sink_nf / 2.0 * $sink_pitch - 0.13}]
    set strip_right [expr {$sink_x + $sink_nf / 2.0 * $sink_pitch + 0.13}]
    set strap_far [expr {$sink_w / 2.0 - 0.35}]
    foreach yc $sink_rows {
        fold_strap $sink_x $sink_nf $sink_pitch 0 [expr {$yc - $strap_far}] [expr {$yc - 0.45}] \
            $strip_left [lindex $source_bus 1]
        paint_rect via2 [expr {[lindex $source_bus 0] + 0.2}] [expr {$yc - $strap_far + 0.1}] \
            [expr {[lindex $source_bus 1] - 0.2}] [expr {$yc - 0.55}]
        fold_strap $sink_x $sink_nf $sink_pitch 1 [expr {$yc + 0.45}] [expr {$yc + $strap_far}] \
            [lindex $fold_bus 0] $strip_right
        paint_rect via2 [expr {[lindex $fold_bus 0] + 0.2}] [expr {$yc + 0.55}] \
            [expr {[lindex $fold_bus 1] - 0.2}] [expr {$yc + $strap_far - 0.1}]
    }
    set fold_low [expr {[lindex $sink_rows 0] + 0.45}]
    paint_rect metal3 [lindex $source_bus 0] [lindex $top_end 0] [lindex $source_bus 1] \
        [expr {[lindex $sink_rows end] - 0.45}]

    # join the sink gates and take them out to the right
    set last_pad [expr {$sink_x + ($sink_nf / 2.0 - 0.5) * $sink_pitch}]
    foreach yc $sink_rows {
        foreach y [list [expr {$yc - $sink_gate_y}] [expr {$yc + $sink_gate_y}]] {
            fold_gate_bar $y [expr {$strip_left + 0.3}] [expr {$strip_right - 0.3}]
            fold_gate_exit $y $last_pad $sinkg_line
        }
    }
    paint_rect metal1 [lindex $sinkg_line 0] 0.5 [lindex $sinkg_line 1] \
        [expr {[lindex $sink_rows end] + $sink_gate_y + 0.13}]

    # strap the cascode
    set casc_left [expr {$casc_x - $casc_nf / 2.0 * $casc_pitch - 0.13}]
    set casc_right [expr {$casc_x + $casc_nf / 2.0 * $casc_pitch + 0.13}]
    fold_strap $casc_x $casc_nf $casc_pitch 0 [expr {$casc_y - 9.65}] [expr {$casc_y - 0.45}] \
        [lindex $fold_bus 0] $casc_right
    paint_rect via2 [expr {[lindex $fold_bus 0] + 0.2}] [expr {$casc_y - 9.55}] [expr {[lindex $fold_bus 1] - 0.2}] [expr {$casc_y - 0.55}]
    fold_strap $casc_x $casc_nf $casc_pitch 1 [expr {$casc_y + 0.45}] [expr {$casc_y + 9.65}] \
        $casc_left $casc_right
    paint_rect via2 [expr {$casc_x - 1.3}] [expr {$casc_y + 0.55}] [expr {$casc_x + 1.3}] [expr {$casc_y + 9.55}]

    # join the cascode gates and take them out to the left
    set first_pad [expr {$casc_x - ($casc_nf / 2.0 - 0.5) * $casc_pitch}]
    foreach y [list [expr {$casc_y - $casc_gate_y}] [expr {$casc_y + $casc_gate_y}]] {
        fold_gate_bar $y [expr {$casc_left + 0.3}] [expr {$casc_right - 0.3}]
        fold_gate_exit $y $first_pad $casc_line
    }
    paint_rect metal1 [lindex $casc_line 0] 0.5 [lindex $casc_line 1] [expr {$casc_y + $casc_gate_y + 0.13}]

    # label the ports
    set casc_mid [expr {([lindex $casc_line 0] + [lindex $casc_line 1]) / 2}]
    set sinkg_mid [expr {([lindex $sinkg_line 0] + [lindex $sinkg_line 1]) / 2}]
    set ports [dict create]
    dict set ports fold [label_port fold 1 metal3 [lindex $fold_bus 0] $fold_low [lindex $fold_bus 1] [expr {$casc_y - 0.45}]]
    dict set ports mirror [label_port mirror 2 metal3 [expr {$casc_x - 1.5}] [expr {$casc_y + 0.45}] [expr {$casc_x + 1.5}] $top]
    dict set ports casc [label_port casc 3 metal3 [expr {$casc_mid - 1.5}] 0 [expr {$casc_mid + 1.5}] 3.0]
    dict set ports sinkg [label_port sinkg 4 metal3 [expr {$sinkg_mid - 1.5}] 0 [expr {$sinkg_mid + 1.5}] 3.0]
    dict set ports vss [label_port vss 5 metal3 $device_left 0 [expr {$sinkg_mid - 2.0}] [lindex $bottom_end 1]]

    # drop the gate lines to their ports
    foreach line [list $casc_line $sinkg_line] {
        fold_stack [lindex $line 0] 0.5 [lindex $line 1] 2.5
    }
    return $ports
}
