# scrim-preamp trim switch layout

# Paint a via1 centred at x y, with metal1 and metal2 patches of the given size
proc trim_via1 {x y {width 0.26} {height 0.32}} {
    set w [expr {$width / 2}]
    set h [expr {$height / 2}]
    paint_rect metal1 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    paint_rect metal2 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a via2 centred at x y on a vertical metal2 line
proc trim_via2 {x y} {
    paint_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw_scrim_trim {} {
    # draw the devices
    # The four switches of each type in a bit share one diffusion, with strips mirror, fb, hold, og, mirror.
    # At l = 0.15 the generator contacts the nfet gates alternately at the bottom and the top,
    # which puts bitb on the bottom pads and bit on the top pads.
    device_cell scrim_trim_nchain sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 4 viagb 100} scrim_trim
    device_cell scrim_trim_pchain sky130_fd_pr__pfet_01v8_lvt {w 0.84 l 0.35 nf 4 viagt 100} scrim_trim
    device_cell scrim_trim_ninv sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 viagb 100} scrim_trim
    device_cell scrim_trim_pinv sky130_fd_pr__pfet_01v8_lvt {w 0.84 l 0.35 nf 1 viagt 100} scrim_trim

    # set the floorplan
    set bit_pitch 7.0
    set first_bit 3.5
    set inverter_offset 3.51
    set n_y 2.0
    set p_y 13.1
    set width [expr {$first_bit + 3 * $bit_pitch + 5.0}]
    set height [expr {$p_y + 1.9}]
    set n_pitch 0.48
    set p_pitch 0.64

    # assign the track rows
    # The strip lines step between the two strip pitches in the empty row.
    set rows {mirror hold fb3 og3 fb2 og2 {} fb1 og1 fb0 og0}
    set track_top 10.9
    set step_y [expr {$track_top - 6 * 0.7}]
    set track_y [dict create]
    set track_end [dict create]
    set row 0
    foreach name $rows {
        if {$name ne ""} {
            dict set track_y $name [expr {$track_top - $row * 0.7}]
        }
        incr row
    }

    # merge the pfet wells
    paint_rect nwell [expr {$first_bit - 2.115}] [expr {$p_y - 1.515}] \
        [expr {$first_bit + 3 * $bit_pitch + $inverter_offset + 1.155}] [expr {$p_y + 1.515}]

    foreach bit {3 2 1 0} position {0 1 2 3} {
        set x [expr {$first_bit + $position * $bit_pitch}]
        set xi [expr {$x + $inverter_offset}]

        # place one bit
        place_cell scrim_trim_nchain $x $n_y
        place_cell scrim_trim_pchain $x $p_y
        place_cell scrim_trim_ninv $xi $n_y
        place_cell scrim_trim_pinv $xi $p_y

        # run the strips to their tracks
        foreach k {0 1 2 3 4} net [list mirror fb$bit hold og$bit mirror] {
            set xp [expr {$x + ($k - 2) * $p_pitch}]
            set xn [expr {$x + ($k - 2) * $n_pitch}]
            trim_via1 $xp $p_y
            trim_via1 $xn $n_y
            paint_rect metal2 [expr {$xp - 0.07}] [expr {$step_y - 0.07}] [expr {$xp + 0.07}] $p_y
            paint_rect metal2 [expr {$xn - 0.07}] $n_y [expr {$xn + 0.07}] [expr {$step_y + 0.07}]
            paint_rect metal2 [expr {min($xp, $xn) - 0.07}] [expr {$step_y - 0.07}] [expr {max($xp, $xn) + 0.07}] [expr {$step_y + 0.07}]
            set y [dict get $track_y $net]
            set xv [expr {$y > $step_y ? $xp : $xn}]
            trim_via2 $xv $y
            if {![dict exists $track_end $net] || [dict get $track_end $net] < $xv} {
                dict set track_end $net $xv
            }
        }

        # join the bit gates
        # The bottom pads of pfet fingers 0 and 2 are bridged under the pad of finger 1.
        set line_x [expr {$x - 2.32}]
        foreach finger {0 2} {
            set xg [expr {$x + ($finger - 1.5) * $p_pitch}]
            paint_rect metal1 [expr {$xg - 0.155}] [expr {$p_y - 1.0}] [expr {$xg + 0.155}] [expr {$p_y - 0.625}]
        }
        paint_rect metal1 [expr {$line_x - 0.13}] [expr {$p_y - 1.3}] [expr {$x + 0.475}] [expr {$p_y - 1.0}]
        paint_rect metal1 [expr {$line_x - 0.13}] [expr {$n_y + 0.37}] [expr {$x + 0.865}] [expr {$n_y + 0.6}]
        paint_rect metal1 [expr {$line_x - 0.13}] [expr {$n_y - 0.65}] [expr {$line_x + 0.13}] [expr {$p_y - 1.0}]

        # route bit to the inverter and trim
        trim_via1 $line_x [expr {$n_y - 0.485}] 0.26 0.33
        paint_rect metal2 [expr {$line_x - 0.23}] [expr {$n_y - 0.65}] [expr {$line_x + 0.23}] [expr {$n_y - 0.32}]
        paint_rect via2 [expr {$line_x - 0.14}] [expr {$n_y - 0.625}] [expr {$line_x + 0.14}] [expr {$n_y - 0.345}]
        paint_rect metal2 $line_x [expr {$n_y - 0.615}] $xi [expr {$n_y - 0.355}]
        trim_via1 $xi [expr {$n_y - 0.485}] 0.35 0.26
        paint_rect metal1 [expr {$xi - 0.115}] [expr {$n_y + 0.37}] [expr {$xi + 0.115}] [expr {$p_y - 0.625}]
        dict set trim_lines trim$bit [list [expr {$line_x - 0.2}] 0 [expr {$line_x + 0.2}] [expr {$n_y - 0.3}]]

        # route bitb to the chains
        set bitb_x [expr {$x + 2.235}]
        paint_rect metal1 [expr {$bitb_x - 0.13}] [expr {$n_y - 0.6}] [expr {$bitb_x + 0.13}] [expr {$p_y + 0.9}]
        foreach finger {1 3} {
            trim_via1 [expr {$x + ($finger - 1.5) * $p_pitch}] [expr {$p_y + 0.74}] 0.36 0.26
        }
        trim_via1 $bitb_x [expr {$p_y + 0.74}] 0.26 0.26
        paint_rect metal2 [expr {$x - 0.5}] [expr {$p_y + 0.61}] [expr {$bitb_x + 0.2}] [expr {$p_y + 0.87}]
        paint_rect metal1 [expr {$x - 0.865}] [expr {$n_y - 0.6}] $bitb_x [expr {$n_y - 0.37}]
        paint_rect metal1 $bitb_x [expr {$p_y - 0.1}] [expr {$xi - 0.205}] [expr {$p_y + 0.1}]
        paint_rect metal1 $bitb_x [expr {$n_y - 0.1}] [expr {$xi - 0.105}] [expr {$n_y + 0.1}]

        # widen the unused pads
        # An unused pad alone is under the metal1 minimum area.
        foreach finger {0 2 1 3} side {1 1 -1 -1} {
            set xg [expr {$x + ($finger - 1.5) * $p_pitch}]
            set yg [expr {$p_y + $side * 0.74}]
            paint_rect metal1 [expr {$xg - 0.185}] [expr {$yg - 0.115}] [expr {$xg + 0.185}] [expr {$yg + 0.115}]
        }
        paint_rect metal1 [expr {$xi - 0.185}] [expr {$p_y + 0.625}] [expr {$xi + 0.185}] [expr {$p_y + 0.855}]

        # tie the inverter sources
        paint_rect locali [expr {$xi + 0.235}] [expr {$p_y - 0.2}] [expr {$xi + 0.975}] [expr {$p_y + 0.2}]
        paint_rect locali [expr {$xi + 0.135}] [expr {$n_y - 0.15}] [expr {$xi + 0.875}] [expr {$n_y + 0.15}]
    }

    # draw the supply rails
    set vdd_y1 [expr {$p_y + 1.135}]
    set vss_y2 [expr {$n_y - 0.88}]
    foreach layer {metal1 metal2} {
        paint_rect $layer 0 $vdd_y1 $width $height
    }
    paint_rect metal1 0 0 $width $vss_y2
    foreach via {via1 via2} {
        paint_rect $via 0.1 [expr {$vdd_y1 + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]
    }
    set vss_x1 [expr {$first_bit + 3 * $bit_pitch - 1.7}]
    paint_rect metal2 $vss_x1 0 $width $vss_y2
    foreach via {via1 via2} {
        paint_rect $via [expr {$vss_x1 + 0.1}] 0.1 [expr {$width - 0.1}] [expr {$vss_y2 - 0.1}]
    }

    # label the ports
    set ports [dict create]
    dict set ports vdd [label_port vdd 1 metal3 0 $vdd_y1 $width $height]
    dict set ports vss [label_port vss 2 metal3 $vss_x1 0 $width $vss_y2]
    set index 3
    foreach name {mirror hold} {
        set y [dict get $track_y $name]
        dict set ports $name [label_port $name $index metal3 0 [expr {$y - 0.2}] [expr {[dict get $track_end $name] + 0.2}] [expr {$y + 0.2}]]
        incr index
    }
    foreach bit {3 2 1 0} {
        dict set ports trim$bit [label_port trim$bit $index metal3 {*}[dict get $trim_lines trim$bit]]
        incr index
    }
    foreach group {fb og} {
        foreach bit {3 2 1 0} {
            set name $group$bit
            set y [dict get $track_y $name]
            dict set ports $name [label_port $name $index metal3 0 [expr {$y - 0.2}] [expr {[dict get $track_end $name] + 0.2}] [expr {$y + 0.2}]]
            incr index
        }
    }
    return $ports
}
