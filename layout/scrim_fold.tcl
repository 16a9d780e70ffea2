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

proc draw_scrim_fold {} {
    # size the sink rings
    # Two rows of 48 fingers per ring keep every diffusion within 15 um of a tap (LU.2).
    set sink_nf 48
    set sink_pitch 2.29
    set sink_row_pitch 12.55
    set sink_half_x [expr {$sink_nf / 2 * $sink_pitch + 0.655}]
    set sink_half_y [expr {$sink_row_pitch + 0.595}]

    # size the cascode
    set casc_nf 16
    set casc_pitch 0.79
    set casc_half_x [expr {$casc_nf / 2 * $casc_pitch + 0.655}]
    set casc_half_y 10.87

    # size the resistor array, with a dummy at each end
    set res_count 50
    set res_pitch 1.89
    set res_half_x [expr {($res_count - 1) / 2.0 * $res_pitch + 1.355}]
    set res_half_y 21.73

    # set the columns
    set fold_bus {0 5}
    set casc_line {5.5 6.5}
    set device_left 8.0
    set source_bus {120.5 124.5}
    set sinkg_line {125.5 126.5}

    # set the rows
    set res_x [expr {$device_left + $res_half_x}]
    set res_y [expr {1.0 + $res_half_y}]
    set sink_x [expr {$device_left + $sink_half_x}]
    set sink_y0 [expr {$res_y + $res_half_y + 1.54 + $sink_half_y}]
    set sink_y1 [expr {$sink_y0 + 2 * $sink_half_y + 0.6}]
    set casc_x [expr {$device_left + $casc_half_x}]
    set casc_y [expr {$sink_y1 + $sink_half_y + 1.51 + $casc_half_y}]
    set top [expr {$casc_y + $casc_half_y + 1.0}]

    # draw and place the devices
    device_cell scrim_fold_res sky130_fd_pr__res_high_po_1p41 \
        [list w 1.41 l 38 nx $res_count viagb 100 viagt 100] scrim_fold
    device_cell scrim_fold_sink sky130_fd_pr__nfet_01v8 \
        [list w 12 l 2 nf $sink_nf m 2 poverlap 1 viagb 100 viagt 100] scrim_fold
    device_cell scrim_fold_cascode sky130_fd_pr__nfet_01v8 \
        [list w 20 l 0.5 nf $casc_nf viagb 100] scrim_fold
    place_cell scrim_fold_res $res_x $res_y
    place_cell scrim_fold_sink $sink_x $sink_y0
    place_cell scrim_fold_sink $sink_x $sink_y1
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

    # tie the resistor ring to vss
    set ring_bottom [expr {$res_y - $res_half_y}]
    fold_stack [expr {$res_x - $res_half_x + 0.2}] [expr {$ring_bottom - 0.165}] \
        [expr {$res_x + $res_half_x - 0.2}] [expr {$ring_bottom + 0.335}]

    # tie the other rings to it
    set res_top [expr {$res_y + $res_half_y}]
    foreach x [list [expr {$res_x - 30}] $res_x [expr {$res_x + 30}]] {
        paint_rect metal1 [expr {$x - 1}] [expr {$res_top - 0.2}] [expr {$x + 1}] [expr {$sink_y0 - $sink_half_y + 0.2}]
    }
    paint_rect metal1 [expr {$sink_x - $sink_half_x + 0.11}] [expr {$sink_y0 + $sink_half_y - 0.2}] \
        [expr {$sink_x + $sink_half_x - 0.11}] [expr {$sink_y1 - $sink_half_y + 0.2}]
    paint_rect metal1 [expr {$casc_x - 4}] [expr {$sink_y1 + $sink_half_y - 0.2}] \
        [expr {$casc_x + 4}] [expr {$casc_y - $casc_half_y + 0.2}]

    # strap the sink rows
    # The even strips, which include both ends, are the sources, as the schematic's as and ad assume.
    set strip_left [expr {$sink_x - $sink_nf / 2.0 * $sink_pitch - 0.13}]
    set strip_right [expr {$sink_x + $sink_nf / 2.0 * $sink_pitch + 0.13}]
    set rows {}
    set gate_rows {}
    foreach yc [list $sink_y0 $sink_y1] {
        lappend rows [expr {$yc - $sink_row_pitch / 2}] [expr {$yc + $sink_row_pitch / 2}]
        lappend gate_rows [expr {$yc - $sink_row_pitch}] $yc [expr {$yc + $sink_row_pitch}]
    }
    foreach yc $rows {
        fold_strap $sink_x $sink_nf $sink_pitch 0 [expr {$yc - 5.65}] [expr {$yc - 0.45}] \
            $strip_left [lindex $source_bus 1]
        paint_rect via2 [expr {[lindex $source_bus 0] + 0.2}] [expr {$yc - 5.55}] [expr {[lindex $source_bus 1] - 0.2}] [expr {$yc - 0.55}]
        fold_strap $sink_x $sink_nf $sink_pitch 1 [expr {$yc + 0.45}] [expr {$yc + 5.65}] \
            [lindex $fold_bus 0] $strip_right
        paint_rect via2 [expr {[lindex $fold_bus 0] + 0.2}] [expr {$yc + 0.55}] [expr {[lindex $fold_bus 1] - 0.2}] [expr {$yc + 5.55}]
    }
    set fold_low [expr {[lindex $rows 0] + 0.45}]
    paint_rect metal3 [lindex $source_bus 0] [lindex $top_end 0] [lindex $source_bus 1] [expr {[lindex $rows end] - 0.45}]

    # join the sink gates
    foreach y $gate_rows {
        fold_gate_bar $y [expr {$strip_left + 0.3}] [lindex $sinkg_line 1]
    }
    paint_rect metal1 [lindex $sinkg_line 0] 0.5 [lindex $sinkg_line 1] [expr {[lindex $gate_rows end] + 0.115}]

    # strap the cascode
    set casc_left [expr {$casc_x - $casc_nf / 2.0 * $casc_pitch - 0.13}]
    set casc_right [expr {$casc_x + $casc_nf / 2.0 * $casc_pitch + 0.13}]
    fold_strap $casc_x $casc_nf $casc_pitch 0 [expr {$casc_y - 9.65}] [expr {$casc_y - 0.45}] \
        [lindex $fold_bus 0] $casc_right
    paint_rect via2 [expr {[lindex $fold_bus 0] + 0.2}] [expr {$casc_y - 9.55}] [expr {[lindex $fold_bus 1] - 0.2}] [expr {$casc_y - 0.55}]
    fold_strap $casc_x $casc_nf $casc_pitch 1 [expr {$casc_y + 0.45}] [expr {$casc_y + 9.65}] \
        $casc_left $casc_right
    paint_rect via2 [expr {$casc_x - 1.3}] [expr {$casc_y + 0.55}] [expr {$casc_x + 1.3}] [expr {$casc_y + 9.55}]

    # join the cascode gates
    foreach y [list [expr {$casc_y - 10.275}] [expr {$casc_y + 10.275}]] {
        fold_gate_bar $y [lindex $casc_line 0] [expr {$casc_right - 0.3}]
    }
    paint_rect metal1 [lindex $casc_line 0] 0.5 [lindex $casc_line 1] [expr {$casc_y + 10.39}]

    # label the ports
    set ports [dict create]
    dict set ports fold [label_port fold 1 metal3 [lindex $fold_bus 0] $fold_low [lindex $fold_bus 1] [expr {$casc_y - 0.45}]]
    dict set ports mirror [label_port mirror 2 metal3 [expr {$casc_x - 1.5}] [expr {$casc_y + 0.45}] [expr {$casc_x + 1.5}] $top]
    set casc_mid [expr {([lindex $casc_line 0] + [lindex $casc_line 1]) / 2}]
    set sinkg_mid [expr {([lindex $sinkg_line 0] + [lindex $sinkg_line 1]) / 2}]
    dict set ports casc [label_port casc 3 metal3 [expr {$casc_mid - 1.5}] 0 [expr {$casc_mid + 1.5}] 3.0]
    dict set ports sinkg [label_port sinkg 4 metal3 [expr {$sinkg_mid - 1.5}] 0 [expr {$sinkg_mid + 1.5}] 3.0]
    dict set ports vss [label_port vss 5 metal3 $device_left 0 [expr {[lindex $source_bus 1] - 0.5}] [lindex $bottom_end 1]]

    # drop the gate lines to their ports
    foreach line [list $casc_line $sinkg_line] {
        fold_stack [lindex $line 0] 0.5 [lindex $line 1] 2.5
    }
    return $ports
}
