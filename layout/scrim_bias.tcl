# scrim-preamp bias block layout

namespace eval bias {
    # cap rows: w 25 l 20 fingers, rings shared between rows
    variable cap_pitch 20.29
    variable row_pitch {pfet 26.31 nfet 26.26}
    variable pad_y {pfet -12.64 nfet -12.62}

    # columns: tail cap, xgate cap, sink cap
    variable a_left 3.3
    variable a_fingers 4
    variable b_fingers 6
    variable c_fingers 4
    variable a_rows 14
    variable b_rows 18
    variable c_rows 15
    variable y0 14.0

    # MIM units over each column
    variable mim_l 29.5
    variable mim_pitch_y 31.1
    variable tail_mim {24.0 3 10}
    variable x_mim {27.4 4 15}
    variable sink_mim {24.0 3 11}

    # mirror rows
    # Pair order across the row, mirrored about its centre so that every leg shares the reference's centroid.
    variable pairs {T R X T P R U T T U R P T X R T}
    variable mirror_pitch 4.29
    variable tracks {iref 7.2 pbias 8.1 unitref 9.0 servo_tail 9.9 tailref 10.8 xref 11.7}

    # xx_res serpentine
    variable x_res_segments 54
    variable x_res_length 59.8
}

# Paint metal1 to metal2 with a via1 array inside
proc bias::via1 {x1 y1 x2 y2} {
    paint_rect metal1 $x1 $y1 $x2 $y2
    paint_rect metal2 $x1 $y1 $x2 $y2
    paint_rect via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# Paint metal2 to metal3 with a via2 array inside
proc bias::via2 {x1 y1 x2 y2} {
    paint_rect metal2 $x1 $y1 $x2 $y2
    paint_rect metal3 $x1 $y1 $x2 $y2
    paint_rect via2 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Paint metal3 to metal4 with a via3 array inside
proc bias::via3 {x1 y1 x2 y2} {
    paint_rect metal3 $x1 $y1 $x2 $y2
    paint_rect metal4 $x1 $y1 $x2 $y2
    paint_rect via3 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Stack vias from metal1 up to the named metal at x y
proc bias::pillar {x y top} {
    set layers {metal1 0.2 via1 0.13 metal2 0.2 via2 0.14 metal3 0.3}
    if {$top eq "metal4"} {
        lappend layers via3 0.16 metal4 0.3
    } elseif {$top eq "metal2"} {
        set layers [lrange $layers 0 5]
    }
    foreach {layer half} $layers {
        paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Drop a via1 onto a vertical metal1 strip between y1 and y2
proc bias::strip_via {x y1 y2} {
    paint_rect metal1 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    paint_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    paint_rect metal2 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# Half width of a cap row from its centre to the centre of its ring's sides
proc bias::ring_half {fingers} {
    variable cap_pitch
    return [expr {$fingers * $cap_pitch / 2.0 + 0.57}]
}

# Draw one column of cap rows, its plate strap and its gate spine
# The strips and the ring sit on the plate net (metal3), the gates on the spine (metal4) at one ring side.
proc bias::cap_column {cell type fingers xc rows spine_side plate_x1 plate_x2} {
    variable y0
    variable cap_pitch
    set pitch [dict get $bias::row_pitch $type]
    set pad [dict get $bias::pad_y $type]
    set half [ring_half $fingers]
    set ring_y [expr {$pitch / 2.0}]
    set spine_x [expr {$xc + $spine_side * $half}]
    set last_pad [expr {$xc + $spine_side * ($fingers / 2.0 * $cap_pitch - 10.0)}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $ring_y + $row * $pitch}]
        place_cell $cell $xc $y

        # strap strips and ring sides to the plate
        for {set k 0} {$k <= $fingers} {incr k} {
            strip_via [expr {$xc + ($k - $fingers / 2.0) * $cap_pitch}] [expr {$y - 2.0}] [expr {$y + 2.0}]
        }
        foreach side {-1 1} {
            strip_via [expr {$xc + $side * $half}] [expr {$y - 2.0}] [expr {$y + 2.0}]
        }
        paint_rect metal2 [expr {$xc - $half - 0.17}] [expr {$y - 2.0}] [expr {$xc + $half + 0.17}] [expr {$y + 2.0}]

        # Run the ring's top metal out to its corners, so that a neighbouring column's ring joins it there.
        set yt [expr {$y + $ring_y}]
        paint_rect metal1 [expr {$xc - $half - 0.115}] [expr {$yt - 0.115}] [expr {$xc + $half + 0.115}] [expr {$yt + 0.115}]
        paint_rect via2 [expr {$plate_x1 + 0.3}] [expr {$y - 1.9}] [expr {$plate_x2 - 0.3}] [expr {$y + 1.9}]

        # join the gate pads and take them to the spine
        set yg [expr {$y + $pad}]
        paint_rect metal1 [expr {$xc - $fingers / 2.0 * $cap_pitch + 0.165}] [expr {$yg - 0.115}] \
            [expr {$xc + $fingers / 2.0 * $cap_pitch - 0.165}] [expr {$yg + 0.115}]
        paint_rect via1 [expr {$last_pad - 0.5}] [expr {$yg - 0.085}] [expr {$last_pad + 0.5}] [expr {$yg + 0.085}]
        paint_rect metal2 [expr {min($last_pad, $spine_x) - 0.6}] [expr {$yg - 0.2}] [expr {max($last_pad, $spine_x) + 0.6}] [expr {$yg + 0.2}]
        paint_rect metal1 [expr {$last_pad - 0.56}] [expr {$yg - 0.115}] [expr {$last_pad + 0.56}] [expr {$yg + 0.115}]
        via2 [expr {$spine_x - 0.35}] [expr {$yg - 0.2}] [expr {$spine_x + 0.35}] [expr {$yg + 0.3}]
        via3 [expr {$spine_x - 0.35}] [expr {$yg - 0.2}] [expr {$spine_x + 0.35}] [expr {$yg + 0.3}]
    }
    set top [expr {$y0 + $rows * $pitch}]
    paint_rect metal4 [expr {$spine_x - 0.4}] [expr {$y0 + 0.2}] [expr {$spine_x + 0.4}] $top
    return $top
}

# Place a MIM array over a column and join its top plates to a bar above it
# Returns the bar's y extent.
proc bias::mim_array {cell xc yb spec spine_x} {
    variable mim_l
    variable mim_pitch_y
    lassign $spec w nx ny
    device_cell $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $mim_l nx $nx ny $ny bconnect 0] scrim_bias
    set pitch_x [expr {$w + 3.06}]
    set height [expr {$ny * $mim_pitch_y}]
    set yc [expr {$yb + $height / 2.0}]
    place_cell $cell $xc $yc
    set width [expr {($nx - 1) * $pitch_x + $w + 1.86}]
    set x1 [expr {$xc - $width / 2.0}]
    set x2 [expr {$xc + $width / 2.0}]
    set top [expr {$yb + $height}]
    paint_rect metal4 [expr {min($x1, $spine_x - 0.4)}] [expr {$top - 0.2}] [expr {max($x2, $spine_x + 0.4)}] [expr {$top + 1.0}]
    return [list $x1 $x2 [expr {$top - 0.2}] [expr {$top + 1.0}]]
}

proc draw_scrim_bias {} {
    return [bias::draw]
}

proc bias::draw {} {
    variable a_left
    variable a_fingers
    variable b_fingers
    variable c_fingers
    variable a_rows
    variable b_rows
    variable c_rows
    variable y0
    variable cap_pitch
    variable tail_mim
    variable x_mim
    variable sink_mim

    # Draw the cap rows
    set ring_vias {guard 1 topc 0 botc 1 viagl 90 viagr 90 viagt 100 viagb 0}
    device_cell scrim_bias_pcap4 sky130_fd_pr__pfet_01v8_lvt [list w 25 l 20 nf 4 {*}$ring_vias] scrim_bias
    device_cell scrim_bias_pcap6 sky130_fd_pr__pfet_01v8_lvt [list w 25 l 20 nf 6 {*}$ring_vias] scrim_bias
    device_cell scrim_bias_ncap4 sky130_fd_pr__nfet_01v8 [list w 25 l 20 nf 4 {*}$ring_vias] scrim_bias

    # Set the columns
    set a_half [ring_half $a_fingers]
    set b_half [ring_half $b_fingers]
    set c_half [ring_half $c_fingers]
    set xa [expr {$a_left + $a_half}]
    set xs [expr {$xa + $a_half}]
    set xb [expr {$xs + $b_half}]
    set b_right [expr {$xb + $b_half}]
    set c_left [expr {$b_right + 0.265 + 0.6 + 0.085}]
    set xc [expr {$c_left + $c_half}]
    set c_right [expr {$xc + $c_half}]
    set channel [dict create]
    set x [expr {$c_right + 0.65}]
    foreach name {servo_tail unitref pbias casc} {
        dict set channel $name [list $x [expr {$x + 1.0}]]
        set x [expr {$x + 1.3}]
    }
    set width [expr {$x - 0.3 + 0.3}]

    # Draw the columns
    # The tail and xgate columns keep their spines on the left, the sink column on the right by the sinkg port.
    set plate_bottom [expr {$y0 - 1.4}]
    set a_top [cap_column scrim_bias_pcap4 pfet $a_fingers $xa $a_rows -1 [expr {$a_left + 1.0}] [expr {$xs - 1.0}]]
    set b_top [cap_column scrim_bias_pcap6 pfet $b_fingers $xb $b_rows -1 [expr {$xs + 1.0}] [expr {$b_right - 0.2}]]
    set c_top [cap_column scrim_bias_ncap4 nfet $c_fingers $xc [expr {$c_rows + 1}] 1 [expr {$c_left + 0.2}] [expr {$c_right - 1.0}]]
    set gref_y [expr {$c_top - 13.13}]

    # Paint the plates
    paint_rect metal3 [expr {$a_left + 1.0}] $plate_bottom [expr {$xs - 1.0}] $a_top
    paint_rect metal3 [expr {$xs + 1.0}] $plate_bottom [expr {$b_right - 0.2}] $b_top
    paint_rect metal3 [expr {$c_left + 0.2}] $plate_bottom [expr {$c_right - 1.0}] [expr {$gref_y - 13.13 + 0.5}]

    return [dict create]
}
