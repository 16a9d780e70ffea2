# scrim-preamp load servo layout

namespace eval servo {
    variable pair_pitch 8.29
    variable load_pitch 4.29
}

proc draw_scrim_servo {} {
    variable servo::pair_pitch
    variable servo::load_pitch

    # draw the devices
    # The pair is one row of six 4/8 fingers, a dummy at each end and the four halves ABBA between.
    set ring_vias {viagb 100 viagt 100 viagl 90 viagr 90}
    device_cell scrim_servo_pair sky130_fd_pr__nfet_01v8_lvt [list w 4 l 8 nf 6 {*}$ring_vias] scrim_servo
    # The load's two fingers share their source strip, and its ring carries metal1 on the top and bottom rows only,
    # because metal1 on the sides of so small a ring comes within 0.14 um of the rows' corners (met1.2).
    device_cell scrim_servo_load sky130_fd_pr__pfet_01v8_lvt {w 2 l 4 nf 2 viagb 100 viagt 100} scrim_servo

    # set the floorplan
    set width 56.0
    set px [expr {$width / 2}]
    set py 14.0
    set lx [expr {$px - $load_pitch}]
    set ly 21.0
    set top 24.0
    set pad_y 2.275
    foreach k {0 1 2 3 4 5 6} {
        lappend strip_x [expr {$px + ($k - 3) * $pair_pitch}]
    }
    foreach f {0 1 2 3 4 5} {
        lappend finger_x [expr {$px + ($f - 2.5) * $pair_pitch}]
    }

    # set the port columns
    set xgate_x $px
    set unitref_x [expr {$px + 2.5}]
    set tail_x [expr {$px + 5.2}]
    set mirror_x [expr {$px + 8.0}]
    set sense_x [expr {$lx - $load_pitch}]

    # place the pair, and the load with its output drain on the xgate column
    place_cell scrim_servo_pair $px $py
    place_cell scrim_servo_load $lx $ly

    # strap the pair's strips, sense on the ends and the dummies, tail between the halves
    set sense_bar [list [expr {$py + 0.9}] [expr {$py + 1.5}]]
    set tail_bar [list [expr {$py - 1.5}] [expr {$py - 0.9}]]
    foreach k {0 1 5 6} {
        via_pillar [lindex $strip_x $k] [expr {$py + 1.2}] metal1 metal2
    }
    foreach k {2 4} {
        via_pillar [lindex $strip_x $k] [expr {$py - 1.2}] metal1 metal2
    }
    paint_rect metal2 [lindex $strip_x 0] [lindex $sense_bar 0] [lindex $strip_x 6] [lindex $sense_bar 1]
    paint_rect metal2 [lindex $strip_x 2] [lindex $tail_bar 0] [lindex $strip_x 4] [lindex $tail_bar 1]
    via_pillar $xgate_x $py

    # join the gates, mirror halves on the top pads and unitref halves on the bottom pads
    # The dummies' gates go to sense as well, so that each dummy has drain, gate and source on one net and LVS drops it.
    foreach f {1 4} {
        via_pillar [lindex $finger_x $f] [expr {$py + $pad_y}] metal1 metal2
    }
    paint_rect metal2 [lindex $finger_x 1] [expr {$py + $pad_y - 0.13}] [lindex $finger_x 4] [expr {$py + $pad_y + 0.13}]
    foreach f {2 3} {
        via_pillar [lindex $finger_x $f] [expr {$py - $pad_y}] metal1 metal2
    }
    paint_rect metal2 [lindex $finger_x 2] [expr {$py - $pad_y - 0.13}] [lindex $finger_x 3] [expr {$py - $pad_y + 0.13}]
    foreach f {0 5} {
        set x [lindex $finger_x $f]
        via_pillar $x [expr {$py + $pad_y}] metal1 metal2
        paint_rect metal2 [expr {$x - 0.13}] [lindex $sense_bar 0] [expr {$x + 0.13}] [expr {$py + $pad_y}]
    }

    # tie the pair's ring down to the vss rail
    metal_stack [expr {$px - 22.0}] [expr {$py - 3.9}] [expr {$px - 12.0}] [expr {$py - 2.7}]
    paint_rect metal3 [expr {$px - 22.0}] 0.3 [expr {$px - 18.0}] [expr {$py - 2.7}]
    paint_rect via3 [expr {$px - 21.8}] 0.5 [expr {$px - 18.2}] 3.5

    # wire the load, diode gate to its drain and both gates bridged
    paint_rect metal1 [expr {$lx - 4.405}] [expr {$ly + 0.9}] [expr {$lx - 4.0}] [expr {$ly + 1.3}]
    paint_rect metal1 [expr {$lx - 0.3}] [expr {$ly + 1.205}] [expr {$lx + 0.3}] [expr {$ly + 1.435}]

    # join the load's source and ring and take them down to the vdd rail
    via_pillar $lx $ly metal1 metal2
    paint_rect metal2 [expr {$lx - 0.15}] [expr {$ly - 1.75}] [expr {$lx + 0.15}] $ly
    metal_stack [expr {$lx - 0.5}] [expr {$ly - 2.6}] [expr {$lx + 0.5}] [expr {$ly - 1.75}]
    paint_rect metal3 [expr {$lx - 0.5}] 5.7 [expr {$lx + 0.5}] [expr {$ly - 2.0}]
    paint_rect via3 [expr {$lx - 0.4}] 5.9 [expr {$lx + 0.4}] 9.1

    # run sense from the load's diode down to the pair
    via_pillar $sense_x $ly
    via_pillar $sense_x [expr {$py + 1.2}] metal2
    paint_rect metal3 [expr {$sense_x - 0.3}] [expr {$py + 1.2}] [expr {$sense_x + 0.3}] $ly

    # run the port columns up to the top edge
    via_pillar $xgate_x $ly
    via_pillar $unitref_x [expr {$py - $pad_y}] metal2
    via_pillar $tail_x [expr {$py - 1.2}] metal2
    via_pillar $mirror_x [expr {$py + $pad_y}] metal2
    set ports [dict create]
    dict set ports vdd [label_port vdd 1 metal4 0 5.5 $width 9.5]
    dict set ports vss [label_port vss 2 metal4 0 0 $width 4.0]
    set index 3
    foreach name {mirror unitref servo_tail xgate} x [list $mirror_x $unitref_x $tail_x $xgate_x] \
        y [list [expr {$py + $pad_y}] [expr {$py - $pad_y}] [expr {$py - 1.2}] $py] {
        dict set ports $name [label_port $name $index metal3 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] $top]
        incr index
    }
    return $ports
}
