# scrim-preamp fold block layout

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

# Paint via2 over a rectangle on metal2, with metal3 over it
proc fold_via2 {x1 y1 x2 y2} {
    paint_rect metal2 $x1 $y1 $x2 $y2
    paint_rect metal3 $x1 $y1 $x2 $y2
    paint_rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw_scrim_fold {} {
    # size the sink rings
    # One row of 64 fingers per ring keeps every diffusion within 15 um of a tap (LU.2).
    set sink_nf 64
    set sink_rings 3
    set sink_w 15
    set sink_l 2.5
    set sink_pitch [expr {$sink_l + 0.29}]
    set sink_half_y [expr {$sink_w / 2.0 + 0.87}]
    set sink_gate_y [expr {$sink_w / 2.0 + 0.275}]
    set ring_gap 0.6

    # size the split rows
    # The lowest and highest rows hold a reference pair between two halves of 32 fingers.
    # Each pair has its own ring, which shares its 0.17 um sides with the rings of the halves.
    set half_nf [expr {$sink_nf / 2}]
    set ref_nf 2
    set part_half_x [expr {$half_nf / 2 * $sink_pitch + 0.655}]
    set ref_half_x [expr {$ref_nf / 2 * $sink_pitch + 0.655}]
    set half_offset [expr {$part_half_x + $ref_half_x - 0.17}]
    set sink_half_x [expr {$half_offset + $part_half_x}]

    # size the cascode
    set casc_nf 16
    set casc_pitch 0.79
    set casc_half_x [expr {$casc_nf / 2 * $casc_pitch + 0.655}]
    set casc_half_y 10.87
    set casc_gate_y 10.275

    # size the resistor array
    # 24 sink units either side of the reference unit, with a dummy at each end
    set res_count 51
    set res_ref 25
    set res_pitch 1.89
    set res_half_x [expr {($res_count - 1) / 2.0 * $res_pitch + 1.355}]
    set res_half_y 21.73

    # set the columns
    # Each vss bus covers the metal1 of the rings' sides, which ends 0.2 um inside their outer edge.
    set fold_bus {0 5}
    set casc_line {5.5 6.5}
    set refg_line {0.5 1.3}
    set rfold_line {2.3 3.1}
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
    set split_rows [list [lindex $sink_rows 0] [lindex $sink_rows end]]
    set sink_top [expr {[lindex $sink_rows end] + $sink_half_y}]
    set casc_x [expr {$device_left + $casc_half_x}]
    set casc_y [expr {$sink_top + 1.51 + $casc_half_y}]
    set top [expr {$casc_y + $casc_half_y + 1.0}]

    # list the sink parts of each row, centre and fingers
    set row_parts {}
    set row_bands {}
    foreach yc $sink_rows {
        if {$yc in $split_rows} {
            lappend row_parts [list [expr {$sink_x - $half_offset}] $half_nf [expr {$sink_x + $half_offset}] $half_nf]
            lappend row_bands 3.9
        } else {
            lappend row_parts [list $sink_x $sink_nf]
            lappend row_bands [expr {$sink_w / 2.0 - 0.35}]
        }
    }

    # draw and place the devices
    # The side contacts stop short of the corners, where they would crowd the top and bottom rows (mcon.2).
    # The halves' top and bottom contacts stop short of both ends too, because they would come 0.17 um from the pair's.
    set ring_vias {viagb 100 viagt 100 viagl 90 viagr 90}
    device_cell scrim_fold_res sky130_fd_pr__res_high_po_1p41 \
        [list w 1.41 l 38 nx $res_count {*}$ring_vias] scrim_fold
    device_cell scrim_fold_sink sky130_fd_pr__nfet_01v8 \
        [list w $sink_w l $sink_l nf $sink_nf m 1 {*}$ring_vias] scrim_fold
    device_cell scrim_fold_half sky130_fd_pr__nfet_01v8 \
        [list w $sink_w l $sink_l nf $half_nf m 1 {*}$ring_vias viagb 99 viagt 99] scrim_fold
    device_cell scrim_fold_ref sky130_fd_pr__nfet_01v8 \
        [list w $sink_w l $sink_l nf $ref_nf m 1 {*}$ring_vias] scrim_fold
    device_cell scrim_fold_cascode sky130_fd_pr__nfet_01v8 \
        [list w 20 l 0.5 nf $casc_nf {*}$ring_vias] scrim_fold
    place_cell scrim_fold_res $res_x $res_y
    foreach yc $sink_rows {
        if {$yc in $split_rows} {
            place_cell scrim_fold_half [expr {$sink_x - $half_offset}] $yc
            place_cell scrim_fold_ref $sink_x $yc
            place_cell scrim_fold_half [expr {$sink_x + $half_offset}] $yc
        } else {
            place_cell scrim_fold_sink $sink_x $yc
        }
    }
    place_cell scrim_fold_cascode $casc_x $casc_y

    # strap the resistor ends
    # The sink units' top ends cross the reference unit on metal2 alone, which leaves metal3 free above it.
    set res_first [expr {$res_x - $res_half_x + 1.355}]
    set res_last [expr {$res_first + ($res_count - 1) * $res_pitch}]
    set res_mid [expr {$res_first + $res_ref * $res_pitch}]
    set bottom_end [list [expr {$res_y - 21.05}] [expr {$res_y - 18.945}]]
    set top_end [list [expr {$res_y + 18.945}] [expr {$res_y + 21.05}]]
    metal_stack [expr {$res_first - 0.655}] [lindex $bottom_end 0] [expr {$res_last + 0.655}] [lindex $bottom_end 1]
    metal_stack [expr {$res_first + $res_pitch - 0.655}] [lindex $top_end 0] \
        [expr {$res_mid - $res_pitch + 0.655}] [lindex $top_end 1]
    metal_stack [expr {$res_mid + $res_pitch - 0.655}] [lindex $top_end 0] \
        [expr {$res_last - $res_pitch + 0.655}] [lindex $top_end 1]
    paint_rect metal2 [expr {$res_mid - $res_pitch}] [lindex $top_end 0] [expr {$res_mid + $res_pitch}] [lindex $top_end 1]
    paint_rect metal3 [expr {$res_last - $res_pitch}] [lindex $top_end 0] [lindex $source_bus 1] [lindex $top_end 1]

    # Short each dummy end to end on metal2, so that LVS drops it.
    foreach x [list $res_first $res_last] {
        paint_rect via1 [expr {$x - 0.5}] [expr {[lindex $top_end 0] + 0.1}] [expr {$x + 0.5}] [expr {[lindex $top_end 1] - 0.1}]
        paint_rect metal2 [expr {$x - 0.6}] [lindex $bottom_end 0] [expr {$x + 0.6}] [lindex $top_end 1]
    }

    # take the reference unit's top end down over its body to metal3
    set ref_tap_y [expr {$res_y + 16.1}]
    paint_rect metal1 [expr {$res_mid - 0.4}] [expr {$ref_tap_y - 0.3}] [expr {$res_mid + 0.4}] [expr {[lindex $top_end 0] + 0.1}]
    metal_stack [expr {$res_mid - 0.3}] [expr {$ref_tap_y - 0.3}] [expr {$res_mid + 0.3}] [expr {$ref_tap_y + 0.3}]

    # run the vss buses up both sides of the rings
    # The bottom bar joins both buses and the resistor ring's lower side to the vss port on metal3.
    # The port ends 16 um right of the resistor ring, so that the core's drops further right reach the bottom edge on metal3.
    set ring_bottom [expr {$res_y - $res_half_y}]
    set casc_top [expr {$casc_y + $casc_half_y}]
    set res_right [expr {$res_x + $res_half_x}]
    set pad_right [expr {$res_right + 16.0}]
    metal_stack [expr {$device_left - 0.1}] [expr {$ring_bottom - 0.165}] $pad_right [expr {$ring_bottom + 0.335}]
    paint_rect metal1 $pad_right [expr {$ring_bottom - 0.165}] [lindex $vss_right 1] [expr {$ring_bottom + 0.335}]
    paint_rect metal1 [lindex $vss_left 0] [expr {$ring_bottom - 0.165}] [lindex $vss_left 1] [expr {$casc_top + 0.03}]
    paint_rect metal1 [lindex $vss_right 0] [expr {$ring_bottom - 0.165}] [lindex $vss_right 1] [expr {$sink_top + 0.03}]

    # tie the resistor ring's right side to the right bus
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
    # The even strips, which include both ends of each part, are the sources, as the schematic's as and ad assume.
    # In the split rows the straps take the inner half of each side, and the pair's islands the outer half.
    foreach yc $sink_rows parts $row_parts band $row_bands {
        set strip_left [expr {[lindex $parts 0] - [lindex $parts 1] / 2.0 * $sink_pitch - 0.13}]
        set strip_right [expr {[lindex $parts end-1] + [lindex $parts end] / 2.0 * $sink_pitch + 0.13}]
        foreach {cx nf} $parts {
            fold_strap $cx $nf $sink_pitch 0 [expr {$yc - $band}] [expr {$yc - 0.45}] \
                $strip_left [lindex $source_bus 1]
            fold_strap $cx $nf $sink_pitch 1 [expr {$yc + 0.45}] [expr {$yc + $band}] \
                [lindex $fold_bus 0] $strip_right
        }
        paint_rect via2 [expr {[lindex $source_bus 0] + 0.2}] [expr {$yc - $band + 0.1}] \
            [expr {[lindex $source_bus 1] - 0.2}] [expr {$yc - 0.55}]
        paint_rect via2 [expr {[lindex $fold_bus 0] + 0.2}] [expr {$yc + 0.55}] \
            [expr {[lindex $fold_bus 1] - 0.2}] [expr {$yc + $band - 0.1}]
    }
    set fold_low [expr {[lindex $sink_rows 0] + 0.45}]
    paint_rect metal3 [lindex $source_bus 0] [lindex $top_end 0] [lindex $source_bus 1] \
        [expr {[lindex $sink_rows end] - 0.45}]

    # join the sink gates and take them out to the right
    # In a split row the left half reaches the right half on metal2 over the pair's bottom gate pads.
    foreach yc $sink_rows parts $row_parts {
        foreach {cx nf} $parts {
            set first_pad [expr {$cx - ($nf / 2.0 - 0.5) * $sink_pitch}]
            set last_pad [expr {$cx + ($nf / 2.0 - 0.5) * $sink_pitch}]
            foreach y [list [expr {$yc - $sink_gate_y}] [expr {$yc + $sink_gate_y}]] {
                fold_gate_bar $y [expr {$first_pad - 0.5 * $sink_pitch + 0.17}] [expr {$last_pad + 0.5 * $sink_pitch - 0.17}]
            }
            if {[llength $parts] > 2 && $cx < $sink_x} {
                set bridge_from $last_pad
            }
        }
        foreach y [list [expr {$yc - $sink_gate_y}] [expr {$yc + $sink_gate_y}]] {
            fold_gate_exit $y $last_pad $sinkg_line
        }
        if {[llength $parts] > 2} {
            set y [expr {$yc - $sink_gate_y}]
            foreach x [list $bridge_from $first_pad] {
                paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            }
            paint_rect metal2 [expr {$bridge_from - 0.13}] [expr {$y - 0.13}] [expr {$first_pad + 0.13}] [expr {$y + 0.13}]
        }
    }
    paint_rect metal1 [lindex $sinkg_line 0] 0.5 [lindex $sinkg_line 1] \
        [expr {[lindex $sink_rows end] + $sink_gate_y + 0.13}]

    # strap the reference pairs
    # Sources on a metal2 island under the straps, drain on one above them, gate from the top pads
    # Their via1 runs are 2.35 um long, because a run of 2.55 um leaves its end cuts 0.08 um from its edge (via.5a).
    set ref_left [expr {$sink_x - $ref_nf / 2.0 * $sink_pitch}]
    set ref_right [expr {$sink_x + $ref_nf / 2.0 * $sink_pitch}]
    set refg_x [expr {$sink_x - 1.5}]
    set source_x [expr {$sink_x + 1.5}]
    foreach yc $split_rows {
        set island [list [expr {$yc - 6.95}] [expr {$yc - 4.4}]]
        paint_rect metal2 [expr {$ref_left - 0.3}] [lindex $island 0] [expr {$ref_right + 0.3}] [lindex $island 1]
        foreach x [list $ref_left $ref_right] {
            paint_rect via1 [expr {$x - 0.13}] [expr {[lindex $island 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $island 1] - 0.1}]
        }
        fold_via2 [expr {$source_x - 0.3}] [expr {$yc - 6.1}] [expr {$source_x + 0.3}] [expr {$yc - 5.5}]

        set island [list [expr {$yc + 4.4}] [expr {$yc + 6.95}]]
        paint_rect metal2 [expr {$sink_x - 0.5}] [lindex $island 0] [expr {$sink_x + 0.5}] [lindex $island 1]
        paint_rect via1 [expr {$sink_x - 0.13}] [expr {[lindex $island 0] + 0.1}] [expr {$sink_x + 0.13}] [expr {[lindex $island 1] - 0.1}]
        fold_via2 [expr {$sink_x - 0.3}] [expr {$yc + 5.5}] [expr {$sink_x + 0.3}] [expr {$yc + 6.1}]

        set y [expr {$yc + $sink_gate_y}]
        fold_gate_bar $y [expr {$ref_left + 0.3}] [expr {$ref_right - 0.3}]
        metal_stack [expr {$refg_x - 0.25}] [expr {$y - 0.25}] [expr {$refg_x + 0.25}] [expr {$y + 0.25}]
    }

    # join the two pairs on metal3 over the middle row
    set low [lindex $split_rows 0]
    set high [lindex $split_rows 1]
    paint_rect metal3 [expr {$refg_x - 0.3}] [expr {$low - 2.6}] [expr {$refg_x + 0.3}] [expr {$high + $sink_gate_y + 0.25}]
    paint_rect metal3 [expr {$sink_x - 0.3}] [expr {$low - 3.8}] [expr {$sink_x + 0.3}] [expr {$high + 6.1}]
    paint_rect metal3 [expr {$source_x - 0.3}] [expr {$res_top + 0.47}] [expr {$source_x + 0.3}] [expr {$high - 5.5}]

    # take ref_source down to the reference unit through the break in the top strap
    paint_rect metal3 [expr {$res_mid - 0.3}] [expr {$res_top + 0.47}] [expr {$source_x + 0.3}] [expr {$res_top + 1.07}]
    paint_rect metal3 [expr {$res_mid - 0.3}] [expr {$ref_tap_y - 0.3}] [expr {$res_mid + 0.3}] [expr {$res_top + 1.07}]

    # take refg and rfold left under the fold bus and down to the bottom edge
    paint_rect metal3 [lindex $refg_line 0] [expr {$low - 2.6}] [expr {$refg_x + 0.3}] [expr {$low - 2.0}]
    paint_rect metal3 [lindex $refg_line 0] 0 [lindex $refg_line 1] [expr {$low - 2.0}]
    paint_rect metal3 [lindex $rfold_line 0] [expr {$low - 3.8}] [expr {$sink_x + 0.3}] [expr {$low - 3.2}]
    paint_rect metal3 [lindex $rfold_line 0] 0 [lindex $rfold_line 1] [expr {$low - 3.2}]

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
    dict set ports vss [label_port vss 5 metal3 $device_left 0 $pad_right [lindex $bottom_end 1]]
    dict set ports rfold [label_port rfold 6 metal3 [lindex $rfold_line 0] 0 [lindex $rfold_line 1] 2.0]
    dict set ports refg [label_port refg 7 metal3 [lindex $refg_line 0] 0 [lindex $refg_line 1] 2.0]

    # drop the gate lines to their ports
    foreach line [list $casc_line $sinkg_line] {
        metal_stack [lindex $line 0] 0.5 [lindex $line 1] 2.5
    }
    return $ports
}
