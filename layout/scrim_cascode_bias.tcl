# scrim-preamp cascode gate bias layout

namespace eval cascode_bias {
    variable cap_pitch 10.29
}

# Contact a resistor end at x, whose poly contact spans y1 to y2, and run metal1 down to y
proc cascode_bias::terminal {x y1 y2 y} {
    paint_rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.01}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    paint_rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y2 - 0.24}]
}

# Tie a resistor's guard ring to a metal1 drop at x, on the ring's bottom row at y
proc cascode_bias::ring_tie {x y} {
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc draw_scrim_cascode_bias {} {
    variable cascode_bias::cap_pitch

    # draw the devices
    # The filter capacitor is a MOS gate under two MIM units, which holds 20 pF in about a quarter of the area of MIM alone.
    # The gate is two rows of 18 um fingers sharing one ring row, because 36 um fingers leave their middle over 15 um from a tap (LU.2).
    set ring_vias {viagb 100 viagt 100 viagl 90 viagr 90}
    device_cell scrim_cascode_bias_mos sky130_fd_pr__nfet_01v8 [list w 18 l 10 nf 6 {*}$ring_vias] scrim_cascode_bias
    device_cell scrim_cascode_bias_mim sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2} scrim_cascode_bias

    # Each stripe is drawn long enough that the extracted length, which counts the bends short, meets the schematic's.
    set filter_l 10.78
    set level_l 10.98
    device_cell scrim_cascode_bias_filter sky130_fd_pr__res_high_po_0p35 [list l $filter_l nx 20 snake 1] scrim_cascode_bias
    device_cell scrim_cascode_bias_level sky130_fd_pr__res_high_po_0p35 [list l $level_l nx 12 snake 1] scrim_cascode_bias
    device_cell scrim_cascode_bias_diode sky130_fd_pr__nfet_01v8 {w 6.7 l 0.5 nf 1 viagb 100 viagt 100} scrim_cascode_bias
    device_cell scrim_cascode_bias_supply sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 1 viagb 100 viagt 100} scrim_cascode_bias

    # set the floorplan
    # The capacitor fills the lower part, and the resistors and the two transistors sit in one row above it.
    # The two gate rows are one ring row apart, so that they share the middle ring row.
    set width 67.0
    set top 65.5
    set cx 33.0
    set cy 30.0
    set row_offset 9.785
    set pad_offset 9.275
    set uy 58.5
    set filter_x 10.0
    set level_x 26.0
    set diode_x 36.0
    set diode_y 56.5
    set supply_x 44.0
    set supply_y 56.0

    # set the channel rows above the capacitor
    set diode_row 50.6
    set level_row 51.4
    set casc_row 51.0
    set casc_column {2.6 3.6}
    set ring_row [expr {$cy + 2 * $row_offset + 0.115}]

    # place the devices
    set rows [list [expr {$cy - $row_offset}] [expr {$cy + $row_offset}]]
    foreach y $rows {
        place_cell scrim_cascode_bias_mos $cx $y
    }
    place_cell scrim_cascode_bias_mim $cx $cy
    place_cell scrim_cascode_bias_filter $filter_x $uy
    place_cell scrim_cascode_bias_level $level_x $uy
    place_cell scrim_cascode_bias_diode $diode_x $diode_y
    place_cell scrim_cascode_bias_supply $supply_x $supply_y

    # tie the capacitor's strips to its rings
    foreach y $rows {
        foreach k {0 1 2 3 4 5 6} {
            via_pillar [expr {$cx + ($k - 3) * $cap_pitch}] $y metal1 metal2
        }
        foreach x [list [expr {$cx - 31.44}] [expr {$cx + 31.44}]] {
            via_pillar $x $y metal1 metal2
        }
        paint_rect metal2 [expr {$cx - 31.44}] [expr {$y - 0.15}] [expr {$cx + 31.44}] [expr {$y + 0.15}]
    }

    # join the capacitor's gates along the top pads of each row, and the rows across the middle ring
    foreach y $rows {
        foreach k {1 2 3 4 5} {
            set x [expr {$cx + ($k - 3) * $cap_pitch}]
            paint_rect metal1 [expr {$x - 0.3}] [expr {$y + $pad_offset - 0.115}] [expr {$x + 0.3}] [expr {$y + $pad_offset + 0.115}]
        }
    }
    foreach f {0 5} {
        set x [expr {$cx + ($f - 2.5) * $cap_pitch}]
        set low [expr {$cy - $row_offset + $pad_offset}]
        set high [expr {$cy + $row_offset - $pad_offset}]
        via_pillar $x $low metal1 metal2
        via_pillar $x $high metal1 metal2
        paint_rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # join the MIM bottom plates and take them and the ring down to the vss rail
    paint_rect metal3 [expr {$cx - 0.6}] [expr {$cy - 15.2}] [expr {$cx + 0.6}] [expr {$cy + 15.2}]
    metal_stack 3.0 9.8 8.0 [expr {$cy - 2 * $row_offset + 0.05}]
    paint_rect metal3 3.0 0.3 8.0 [expr {$cy - 15.0}]
    paint_rect via3 3.2 0.5 7.8 3.5

    # bring casc from the gates and the filter resistor to the MIM top plates and up to the top edge
    set casc_x [expr {$cx - 29.0}]
    set casc_pad [expr {$cy + $row_offset + $pad_offset}]
    via_pillar $casc_x $casc_pad metal1 metal2
    paint_rect metal2 [expr {$casc_x - 0.15}] $casc_pad [expr {$casc_x + 0.15}] $casc_row
    via_pillar $casc_x $casc_row metal2
    set filter_casc [expr {$filter_x - 7.885}]
    set filter_contact [expr {$uy - $filter_l / 2}]
    set level_contact [expr {$uy - $level_l / 2}]
    cascode_bias::terminal $filter_casc $filter_contact [expr {$filter_contact + 2.16}] $casc_row
    via_pillar $filter_casc $casc_row
    paint_rect metal3 [expr {$filter_casc - 0.3}] [expr {$casc_row - 0.3}] [expr {$casc_x + 0.3}] [expr {$casc_row + 0.3}]
    paint_rect via3 [lindex $casc_column 0] [expr {$casc_row - 0.7}] [lindex $casc_column 1] [expr {$casc_row + 0.2}]
    paint_rect metal4 [lindex $casc_column 0] [expr {$casc_row - 0.8}] [expr {$cx + 14.0}] [expr {$casc_row + 0.2}]
    foreach x [list [expr {$cx - 22.0}] [expr {$cx + 13.0}]] {
        paint_rect metal4 $x [expr {$cy + 13.0}] [expr {$x + 2.0}] [expr {$casc_row + 0.2}]
    }

    # tie the resistor rings, the level resistor's far end and the diode's ring to the capacitor's ring
    cascode_bias::ring_tie $filter_x [expr {$filter_contact - 0.565}]
    paint_rect metal1 [expr {$filter_x - 0.145}] [expr {$ring_row - 0.15}] [expr {$filter_x + 0.145}] [expr {$filter_contact - 0.42}]
    set level_vss [expr {$level_x + 4.565}]
    cascode_bias::ring_tie $level_vss [expr {$level_contact - 0.565}]
    cascode_bias::terminal $level_vss $level_contact [expr {$level_contact + 2.16}] [expr {$ring_row - 0.15}]
    paint_rect metal1 [expr {$diode_x - 0.9}] [expr {$ring_row - 0.15}] [expr {$diode_x + 0.9}] [expr {$diode_y - 4.1}]

    # wire diode: filter resistor, the diode's drain and gate, and the supply unit's drain
    set filter_diode [expr {$filter_x + 7.885}]
    set diode_drain [expr {$diode_x + 0.395}]
    set supply_drain [expr {$supply_x - 1.145}]
    cascode_bias::terminal $filter_diode $filter_contact [expr {$filter_contact + 2.16}] $diode_row
    via_pillar $filter_diode $diode_row metal1 metal2
    paint_rect metal1 [expr {$diode_x + 0.1}] [expr {$diode_y + 3.2}] [expr {$diode_drain + 0.115}] [expr {$diode_y + 3.65}]
    via_pillar $diode_drain [expr {$diode_y + 0.5}] metal1 metal2
    via_pillar $supply_drain $supply_y metal1 metal2
    foreach x [list $diode_drain $supply_drain] y [list [expr {$diode_y + 0.5}] $supply_y] {
        paint_rect metal2 [expr {$x - 0.15}] [expr {$diode_row - 0.15}] [expr {$x + 0.15}] $y
    }
    paint_rect metal2 $filter_diode [expr {$diode_row - 0.15}] $supply_drain [expr {$diode_row + 0.15}]

    # wire level: level resistor and the diode's source
    set level_node [expr {$level_x - 4.565}]
    set diode_source [expr {$diode_x - 0.395}]
    cascode_bias::terminal $level_node $level_contact [expr {$level_contact + 2.16}] $level_row
    via_pillar $level_node $level_row metal1 metal2
    via_pillar $diode_source [expr {$diode_y - 1.0}] metal1 metal2
    paint_rect metal2 [expr {$diode_source - 0.15}] [expr {$level_row - 0.15}] [expr {$diode_source + 0.15}] [expr {$diode_y - 1.0}]
    paint_rect metal2 $level_node [expr {$level_row - 0.15}] $diode_source [expr {$level_row + 0.15}]

    # take the supply unit's source and well down the right edge to the vdd rail
    set supply_source [expr {$supply_x + 1.145}]
    set vdd_column [list [expr {$width - 1.0}] [expr {$width - 0.4}]]
    via_pillar $supply_source $supply_y metal1 metal2
    via_pillar $supply_source [expr {$supply_y - 2.0}] metal1 metal2
    paint_rect metal2 [expr {$supply_source - 0.15}] [expr {$supply_y - 2.0}] [expr {$supply_source + 0.15}] $supply_y
    paint_rect metal2 $supply_source [expr {$supply_y - 2.15}] [lindex $vdd_column 1] [expr {$supply_y - 1.85}]
    paint_rect metal2 [lindex $vdd_column 0] 5.7 [lindex $vdd_column 1] [expr {$supply_y - 1.85}]
    paint_rect via2 [lindex $vdd_column 0] 5.8 [lindex $vdd_column 1] 9.2
    paint_rect via3 [lindex $vdd_column 0] 5.8 [lindex $vdd_column 1] 9.2

    # label the ports
    set ports [dict create]
    dict set ports vdd [label_port vdd 1 metal4 0 5.5 $width 9.5]
    dict set ports vss [label_port vss 2 metal4 0 0 $width 4.0]
    via_pillar $supply_x [expr {$supply_y + 1.32}]
    dict set ports pbias [label_port pbias 3 metal3 [expr {$supply_x - 0.5}] [expr {$supply_y + 1.0}] [expr {$supply_x + 0.5}] $top]
    dict set ports casc [label_port casc 4 metal3 [lindex $casc_column 0] [expr {$casc_row - 0.3}] [lindex $casc_column 1] $top]
    return $ports
}
