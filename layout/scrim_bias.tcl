# scrim-preamp bias block layout

namespace eval bias {
    # cap rows: w 25 l 20 fingers, rings shared between rows
    variable cap_pitch 20.29
    variable row_pitch {pfet 26.31 nfet 26.26}
    variable pad_y {pfet -12.64 nfet -12.62}
    variable pad_patch {pfet {-12.88 -12.48} nfet {-12.875 -12.485}}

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
    variable x_mim {27.4 2 15}
    variable sink_mim {24.0 3 11}

    # mirror rows
    # Pair order across the row, mirrored about its centre so that every leg shares the reference's centroid.
    variable pairs {T R X T P R U T T U R P T X R T}
    variable mirror_pitch 4.29
    variable tracks {iref 7.0 ncas 7.8 pbias 8.6 unitref 9.4 servo_tail 10.2 tailref 11.0 xref 11.8}

    # xx_res serpentine
    variable x_res_segments 54
    variable x_res_length 59.8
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

# Draw one column of cap rows with its strip bus on one ring side and its gate spine on the other
# The strips and the ring reach the plate net on a metal2 bus, because no via2 may sit within 1.34 um of a MIM.
proc bias::cap_column {cell type fingers xc rows spine_side plate_bottom} {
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

        # join the gate pads and take them to the spine
        set yg [expr {$y + $pad}]
        paint_rect metal1 [expr {$xc - $fingers / 2.0 * $cap_pitch + 0.165}] [expr {$yg - 0.115}] \
            [expr {$xc + $fingers / 2.0 * $cap_pitch - 0.165}] [expr {$yg + 0.115}]
        # The pad is widened only as far as the ring's metal1 below and the strips above allow.
        lassign [dict get $bias::pad_patch $type] p1 p2
        paint_rect metal1 [expr {$last_pad - 0.6}] [expr {$y + $p1}] [expr {$last_pad + 0.6}] [expr {$y + $p2}]
        set yv [expr {$y + ($p1 + $p2) / 2.0}]
        paint_rect via1 [expr {$last_pad - 0.5}] [expr {$yv - 0.13}] [expr {$last_pad + 0.5}] [expr {$yv + 0.13}]
        paint_rect metal2 [expr {min($last_pad, $spine_x) - 0.6}] [expr {$yv - 0.2}] [expr {max($last_pad, $spine_x) + 0.6}] [expr {$yv + 0.2}]
        via2 [expr {$spine_x - 0.35}] [expr {$yv - 0.3}] [expr {$spine_x + 0.35}] [expr {$yv + 0.4}]
        via3 [expr {$spine_x - 0.35}] [expr {$yv - 0.3}] [expr {$spine_x + 0.35}] [expr {$yv + 0.4}]
    }
    set top [expr {$y0 + $rows * $pitch}]
    paint_rect metal4 [expr {$spine_x - 0.4}] [expr {$y0 + 0.2}] [expr {$spine_x + 0.4}] $top
    set bus_x [expr {$xc - $spine_side * $half}]
    paint_rect metal2 [expr {$bus_x - 0.25}] $plate_bottom [expr {$bus_x + 0.25}] $top
    via2 [expr {$bus_x - 0.25}] $plate_bottom [expr {$bus_x + 0.25}] [expr {$plate_bottom + 0.8}]
    return $top
}

# Place a MIM array over a column with its left MIM edge at capm_left, and join its top plates to the spine
proc bias::mim_array {cell capm_left yb spec spine_x} {
    variable mim_l
    variable mim_pitch_y
    lassign $spec w nx ny
    device_cell $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $mim_l nx $nx ny $ny bconnect 0] scrim_bias
    set pitch_x [expr {$w + 3.06}]
    set height [expr {$ny * $mim_pitch_y}]
    set yc [expr {$yb + $height / 2.0}]
    set width [expr {($nx - 1) * $pitch_x + $w + 1.86}]
    set xc [expr {$capm_left - 0.2 + $width / 2.0}]
    place_cell $cell $xc $yc
    set x1 [expr {$xc - $width / 2.0}]
    set x2 [expr {$xc + $width / 2.0}]
    set top [expr {$yb + $height}]
    paint_rect metal4 [expr {min($x1, $spine_x - 0.4)}] [expr {$top - 0.2}] [expr {max($x2, $spine_x + 0.4)}] [expr {$top + 1.0}]
}

# Tie a dummy gate pad to the ring's locali below or above it
proc bias::pad_to_ring {x pad_y ring_y} {
    paint_rect locali [expr {$x - 0.3}] [expr {min($pad_y, $ring_y)}] [expr {$x + 0.3}] [expr {max($pad_y, $ring_y)}]
}

# Put a via1 on a gate pad row, widening the metal1 away from the fingers
proc bias::pad_via {x pad_y side} {
    set far [expr {$pad_y + $side * 0.55}]
    paint_rect metal1 [expr {$x - 0.3}] [expr {min($pad_y, $far)}] [expr {$x + 0.3}] [expr {max($pad_y, $far)}]
    set yv [expr {$pad_y + $side * 0.27}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$yv - 0.13}] [expr {$x + 0.13}] [expr {$yv + 0.13}]
    paint_rect metal2 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    return $yv
}

# Draw the mirror rows, the pmos bias devices and the channel tracks along the bottom edge
proc bias::bottom {} {
    variable pairs
    variable mirror_pitch
    variable tracks
    set pitch $mirror_pitch

    device_cell scrim_bias_mirror sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 34 guard 1 topc 0 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_cascode sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 2 guard 0 botc 0} scrim_bias
    device_cell scrim_bias_servo_leg sky130_fd_pr__nfet_01v8 {w 1.8 l 4 nf 1 guard 1 topc 0 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_pdiode sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 2 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_ncas_supply sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 1 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_ncas_diode sky130_fd_pr__nfet_01v8 {w 1 l 6 nf 1 guard 1 viagl 90 viagr 90} scrim_bias

    # Place the mirror row and the servo leg beside it
    set xm 78.085
    set ym 2.0
    set xl [expr {$xm + 73.585 + 0.5 + 2.8}]
    place_cell scrim_bias_mirror $xm $ym
    place_cell scrim_bias_servo_leg $xl $ym
    set pad [expr {$ym - 1.12}]

    # Strap the mirror sources, ring sides and servo leg source to vss under the rail
    set strips {}
    for {set k 0} {$k <= 34} {incr k} {
        lappend strips [expr {$xm + ($k - 17) * $pitch}]
    }
    foreach k {0 34} {
        lappend sources [lindex $strips $k]
    }
    for {set k 1} {$k < 34} {incr k 2} {
        lappend sources [lindex $strips $k]
    }
    lappend sources [expr {$xm - 73.5}] [expr {$xm + 73.5}] [expr {$xl - 2.715}] [expr {$xl + 2.715}]
    foreach x $sources {
        strip_via $x 1.2 1.85
    }
    strip_via [expr {$xl - 2.145}] 1.3 1.85
    paint_rect metal2 [expr {$xm - 73.67}] 1.2 [expr {$xl + 2.885}] 1.85
    via2 [expr {$xm - 71.0}] 1.15 [expr {$xm + 71.0}] 1.65
    via3 [expr {$xm - 71.0}] 1.1 [expr {$xm + 71.0}] 1.6

    # Join the mirror gates on their bar and tie the end dummies to the ring
    paint_rect metal1 [expr {$xm - 15.5 * $pitch - 1.98}] [expr {$pad - 0.115}] [expr {$xm + 15.5 * $pitch + 1.98}] [expr {$pad + 0.115}]
    foreach f {0 33} {
        set x [expr {$xm + ($f - 16.5) * $pitch}]
        pad_to_ring $x $pad [expr {$ym - 1.63}]
    }
    set left_pad [expr {$xm - 15.5 * $pitch}]
    set right_pad [expr {$xm + 15.5 * $pitch}]
    set yv [pad_via $left_pad $pad -1]
    pad_via $right_pad $pad -1
    pad_via $xl [expr {$ym - 1.02}] -1
    paint_rect metal2 3.0 [expr {$yv - 0.19}] [expr {$xl + 0.2}] [expr {$yv + 0.19}]
    via2 3.0 [expr {$yv - 0.19}] 4.0 [expr {$yv + 0.19}]

    # Set the track heights
    set track_y [dict create]
    foreach {name y} $tracks {
        dict set track_y $name [list $y [expr {$y + 0.5}]]
    }
    set reach [dict create]

    # Place the cascodes over their legs, with a dummy at each end
    set cascode_y 5.4
    set drains {}
    set internal [dict create]
    for {set p 0} {$p < 16} {incr p} {
        set x [expr {$xm + (2 * $p - 15) * $pitch}]
        set leg [lindex $pairs $p]
        strip_via $x 2.45 3.1
        if {$leg eq "P"} {
            lappend drains pbias $x 2.45
            continue
        }
        place_cell scrim_bias_cascode $x $cascode_y
        paint_rect metal2 [expr {$x - 0.17}] 2.0 [expr {$x + 0.17}] 4.8
        set yl [dict get {T 2.0 R 2.72 X 3.44 U 4.16} $leg]
        via2 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] [expr {$yl + 0.42}]
        dict lappend internal $leg $x
        foreach dx {-1.29 1.29} {
            strip_via [expr {$x + $dx}] 4.3 4.8
        }
        paint_rect metal2 [expr {$x - 1.46}] 4.3 [expr {$x + 1.46}] 4.8
        strip_via $x 5.45 6.2
        lappend drains [dict get {R iref T tailref X xref U unitref} $leg] $x 5.45
    }
    strip_via [expr {$xl + 2.145}] 2.45 3.0
    lappend drains servo_tail [expr {$xl + 2.145}] 2.45

    # Join each leg's pairs between mirror and cascode, as the schematic's nref, ntl, nxl and nul
    dict for {leg xs} $internal {
        set yl [dict get {T 2.0 R 2.72 X 3.44 U 4.16} $leg]
        paint_rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $yl [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yl + 0.42}]
    }

    # Tie the dummy cascodes to the mirror's source strap
    foreach x [list [expr {$xm - 17 * $pitch}] [expr {$xm + 17 * $pitch}]] {
        place_cell scrim_bias_cascode $x $cascode_y
        foreach dx {-1.29 0 1.29} {
            strip_via [expr {$x + $dx}] 4.3 6.2
        }
        paint_rect metal1 [expr {$x - 1.125}] 6.405 [expr {$x + 1.125}] 6.8
        paint_rect via1 [expr {$x - 0.9}] 6.47 [expr {$x + 0.9}] 6.73
        paint_rect metal2 [expr {$x - 1.46}] 4.3 [expr {$x + 1.46}] 6.8
        paint_rect metal2 [expr {$x - 0.6}] 1.2 [expr {$x + 0.6}] 4.3
    }

    # Run each leg's drain up to its track
    foreach {name x y} $drains {
        lassign [dict get $track_y $name] t1 t2
        paint_rect metal2 [expr {$x - 0.17}] $y [expr {$x + 0.17}] $t2
        via2 [expr {$x - 0.2}] $t1 [expr {$x + 0.2}] $t2
        dict lappend reach $name $x
    }

    # Join the cascode gates and take ncas to its track
    set first [expr {$xm - 15 * $pitch}]
    set last [expr {$xm + 15 * $pitch}]
    paint_rect metal1 [expr {$first - 1.125}] 6.405 [expr {$last + 1.125}] 6.635
    set xn [expr {$last - $pitch}]
    paint_rect metal1 [expr {$xn - 0.3}] 6.36 [expr {$xn + 0.3}] 6.8
    paint_rect via1 [expr {$xn - 0.13}] 6.45 [expr {$xn + 0.13}] 6.71
    lassign [dict get $track_y ncas] t1 t2
    paint_rect metal2 [expr {$xn - 0.2}] 6.36 [expr {$xn + 0.2}] $t2
    via2 [expr {$xn - 0.2}] $t1 [expr {$xn + 0.2}] $t2
    dict lappend reach ncas $xn

    # Place the pmos diode, the ncas supply and the ncas diode
    set yd 3.3
    set xp 165.0
    set xn_supply 173.0
    set xn_diode 183.0
    place_cell scrim_bias_pdiode $xp $yd
    place_cell scrim_bias_ncas_supply $xn_supply $yd
    place_cell scrim_bias_ncas_diode $xn_diode $yd
    paint_rect nwell [expr {$xp + 3.0}] [expr {$yd - 2.095}] [expr {$xn_supply - 1.9}] [expr {$yd + 2.095}]

    # Wire the pmos diode: outer strips and ring to vdd, centre strip and gates to pbias
    foreach x [list [expr {$xp - 2.86}] [expr {$xp - 2.29}] [expr {$xp + 2.29}] [expr {$xp + 2.86}]] {
        strip_via $x [expr {$yd - 0.8}] [expr {$yd - 0.2}]
    }
    paint_rect metal2 [expr {$xp - 3.03}] [expr {$yd - 0.8}] [expr {$xp + 3.03}] [expr {$yd - 0.2}]
    paint_rect metal1 [expr {$xp - 2.125}] [expr {$yd + 1.205}] [expr {$xp + 2.125}] [expr {$yd + 1.435}]
    paint_rect metal1 [expr {$xp - 0.115}] [expr {$yd + 0.9}] [expr {$xp + 0.115}] [expr {$yd + 1.3}]
    pad_via [expr {$xp - 1.1}] [expr {$yd + 1.32}] 1
    dict lappend reach pbias [expr {$xp - 1.1}]
    lassign [dict get $track_y pbias] t1 t2
    paint_rect metal2 [expr {$xp - 1.3}] [expr {$yd + 1.4}] [expr {$xp - 0.9}] $t2
    via2 [expr {$xp - 1.3}] $t1 [expr {$xp - 0.9}] $t2

    # Wire the ncas supply: source and ring to vdd, drain to ncas, gate to pbias
    foreach x [list [expr {$xn_supply - 1.715}] [expr {$xn_supply - 1.145}] [expr {$xn_supply + 1.715}]] {
        strip_via $x [expr {$yd - 0.8}] [expr {$yd - 0.2}]
    }
    paint_rect metal2 [expr {$xn_supply - 1.885}] [expr {$yd - 0.8}] [expr {$xn_supply + 1.885}] [expr {$yd - 0.2}]
    set xd [expr {$xn_supply + 1.145}]
    strip_via $xd [expr {$yd + 0.1}] [expr {$yd + 0.8}]
    lassign [dict get $track_y ncas] t1 t2
    paint_rect metal2 [expr {$xd - 0.17}] [expr {$yd + 0.1}] [expr {$xd + 0.17}] $t2
    via2 [expr {$xd - 0.2}] $t1 [expr {$xd + 0.2}] $t2
    pad_via [expr {$xn_supply - 0.5}] [expr {$yd + 1.32}] 1
    lassign [dict get $track_y pbias] t1 t2
    paint_rect metal2 [expr {$xn_supply - 0.7}] [expr {$yd + 1.4}] [expr {$xn_supply - 0.3}] $t2
    via2 [expr {$xn_supply - 0.7}] $t1 [expr {$xn_supply - 0.3}] $t2

    # Take vdd down from the rail to both pmos devices, clear of the tracks
    foreach x [list [expr {$xp + 2.86}] [expr {$xn_supply - 1.715}]] {
        paint_rect metal2 [expr {$x - 0.3}] [expr {$yd - 0.8}] [expr {$x + 0.3}] 6.7
        via2 [expr {$x - 0.3}] 5.6 [expr {$x + 0.3}] 6.7
        via3 [expr {$x - 0.3}] 5.6 [expr {$x + 0.3}] 6.7
    }

    # Wire the ncas diode: drain and gate to ncas, source and ring to vss
    set xdl [expr {$xn_diode - 3.145}]
    paint_rect metal1 [expr {$xdl - 0.115}] [expr {$yd + 0.4}] [expr {$xdl + 0.3}] [expr {$yd + 0.89}]
    pad_via [expr {$xn_diode - 1.0}] [expr {$yd + 0.775}] 1
    lassign [dict get $track_y ncas] t1 t2
    paint_rect metal2 [expr {$xn_diode - 1.2}] [expr {$yd + 0.9}] [expr {$xn_diode - 0.8}] $t2
    via2 [expr {$xn_diode - 1.2}] $t1 [expr {$xn_diode - 0.8}] $t2
    dict lappend reach ncas [expr {$xn_diode - 0.8}]
    foreach x [list [expr {$xn_diode + 3.145}] [expr {$xn_diode + 3.715}]] {
        strip_via $x [expr {$yd - 0.4}] [expr {$yd + 0.4}]
    }
    via2 [expr {$xn_diode + 3.0}] [expr {$yd - 0.4}] [expr {$xn_diode + 3.9}] [expr {$yd + 0.4}]
    via3 [expr {$xn_diode + 3.0}] [expr {$yd - 0.4}] [expr {$xn_diode + 3.9}] [expr {$yd + 0.4}]

    return [list $track_y $reach]
}

proc draw_scrim_bias {} {
    return [bias::draw]
}

# Keep the parts of x1 to x2 that lie outside every gap, as a flat list of ends
proc bias::spans {x1 x2 gaps} {
    set pieces [list [list $x1 $x2]]
    foreach {g1 g2} $gaps {
        set kept {}
        foreach piece $pieces {
            lassign $piece p1 p2
            if {$g2 <= $p1 || $g1 >= $p2} {
                lappend kept $piece
                continue
            }
            if {$g1 - $p1 >= 1.0} {
                lappend kept [list $p1 $g1]
            }
            if {$p2 - $g2 >= 1.0} {
                lappend kept [list $g2 $p2]
            }
        }
        set pieces $kept
    }
    return [concat {*}$pieces]
}

# Draw the tail rows across the top, and the input copy and the xgate and tail resistors above the tail cap column
# The diode row sits under the replica row, their gates facing each other across a shared ring, so that one metal1
# band carries tailg. Every line that crosses the rows runs on metal3 through gaps in the drain islands and vdd straps.
proc bias::tail_section {xt yd top vdd_x crossings} {
    variable x_res_segments
    variable x_res_length
    device_cell scrim_bias_tail sky130_fd_pr__pfet_01v8_lvt {w 15 l 2.5 nf 102 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_input_copy sky130_fd_pr__pfet_01v8 {w 24 l 1 nf 5 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_tail_res sky130_fd_pr__res_high_po_0p35 {l 53 guard 0} scrim_bias
    device_cell scrim_bias_x_res sky130_fd_pr__res_high_po_0p35 [list l $x_res_length nx $x_res_segments snake 1 guard 0] scrim_bias
    device_cell scrim_bias_x_diode sky130_fd_pr__pfet_01v8_lvt {w 12 l 4 nf 1 guard 1 viagl 90 viagr 90} scrim_bias
    set pitch 2.79
    set yr [expr {$yd + 16.66}]
    set left [expr {$xt - 51 * $pitch - 0.57}]
    set right [expr {$xt + 51 * $pitch + 0.57}]
    set x50 [expr {$xt - $pitch}]
    set x52 [expr {$xt + $pitch}]
    set tailg_x 13.5
    set links [list $left [expr {$xt - 75.0}] [expr {$xt + 75.0}] $right]

    # Place the diode row and the replica row on their shared ring
    place_cell scrim_bias_tail $xt $yd
    place_cell scrim_bias_tail $xt $yr

    # Set the metal3 gaps in each row
    set passing {}
    foreach {x1 x2} $crossings {
        lappend passing [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]
    }
    set tailg_gap [list [expr {$tailg_x - 0.8}] [expr {$tailg_x + 0.8}]]
    set centre_gap [list [expr {$x50 - 1.0}] [expr {$x52 + 1.0}]]
    set drain_gaps [concat $passing $tailg_gap]
    foreach x $links {
        lappend drain_gaps [expr {$x - 0.9}] [expr {$x + 0.9}]
    }
    # Clear the lower vdd strap over the rsource riser, which ends 0.3 under it, because wide metal3 needs 0.4 (met3.3d).
    set vdd_gaps [dict create $yd [concat $passing $tailg_gap $centre_gap 8.5 10.4] $yr $passing]

    foreach yc [list $yd $yr] side {1 -1} {
        lassign [lsort -real [list [expr {$yc + $side * 1.2}] [expr {$yc + $side * 6.95}]]] d1 d2
        lassign [lsort -real [list [expr {$yc - $side * 1.2}] [expr {$yc - $side * 5.0}]]] v1 v2

        # strap the odd strips, the end strips and the ring to vdd on the outer half, the rest to the inner half
        for {set k 0} {$k <= 102} {incr k} {
            set x [expr {$xt + ($k - 51) * $pitch}]
            if {$k % 2 == 1 || $k == 0 || $k == 102} {
                strip_via $x $v1 $v2
            } else {
                strip_via $x $d1 $d2
            }
        }
        foreach x [list $left $right] {
            strip_via $x $v1 $v2
        }

        # double the vdd strap on metal3
        paint_rect metal2 [expr {$left - 0.17}] $v1 [expr {$right + 0.17}] $v2
        foreach {x1 x2} [spans [expr {$left - 0.5}] [expr {$right + 0.5}] [dict get $vdd_gaps $yc]] {
            via2 $x1 $v1 $x2 $v2
        }

        # strap the tail drains either side of the centre unit and lift them to the source plane
        foreach {s1 s2} [list [expr {$xt - 49 * $pitch - 0.17}] [expr {$xt - 3 * $pitch + 0.17}] \
            [expr {$xt + 3 * $pitch - 0.17}] [expr {$xt + 49 * $pitch + 0.17}]] {
            paint_rect metal2 $s1 $d1 $s2 $d2
            foreach {x1 x2} [spans $s1 $s2 $drain_gaps] {
                via2 $x1 $d1 $x2 $d2
                via3 $x1 $d1 $x2 $d2
            }
        }
        paint_rect metal2 [expr {$x50 - 0.17}] $d1 [expr {$x52 + 0.17}] $d2
    }

    # Join the gates of both rows on one band, around the diode's own pads
    set band1 [expr {$yd + 7.705}]
    set band2 [expr {$yd + 8.955}]
    set first [expr {$xt - 50 * $pitch + 0.165}]
    set last [expr {$xt + 50 * $pitch - 0.165}]
    paint_rect metal1 $first $band1 [expr {$xt - 2 * $pitch - 0.165}] $band2
    paint_rect metal1 [expr {$xt + 2 * $pitch + 0.165}] $band1 $last $band2
    paint_rect metal1 $first [expr {$yd + 8.725}] $last $band2

    # Tie the diode's pads to its drains
    paint_rect metal1 [expr {$xt - 2 * $pitch + 0.165}] $band1 [expr {$xt + 2 * $pitch - 0.165}] [expr {$yd + 7.935}]
    foreach x [list $x50 $x52] {
        paint_rect metal1 [expr {$x - 0.115}] [expr {$yd + 7.4}] [expr {$x + 0.115}] [expr {$yd + 7.8}]
    }

    # Tie the end dummies' gates to the ring sides
    foreach ring [list $left $right] pad [list [expr {$first - 0.33}] [expr {$last + 0.33}]] {
        paint_rect metal1 [expr {$ring - 0.115}] [expr {$yd + 7.4}] [expr {$ring + 0.115}] [expr {$yr - 7.4}]
        paint_rect metal1 $ring $band1 $pad $band2
    }

    # Join the rows' vdd straps at the ring sides and between
    foreach x $links {
        paint_rect metal3 [expr {$x - 0.5}] [expr {$yd - 5.0}] [expr {$x + 0.5}] [expr {$yr + 5.0}]
    }

    # Spread the source plane over both rows, out to the top left corner
    paint_rect metal4 0 [expr {$yd - 5.0}] [expr {$right + 0.5}] $top

    # Take tailg down from the band to the tail resistor
    set yg [expr {$yd + 8.33}]
    paint_rect via1 [expr {$tailg_x - 0.13}] [expr {$yg - 0.13}] [expr {$tailg_x + 0.13}] [expr {$yg + 0.13}]
    via2 [expr {$tailg_x - 0.3}] [expr {$yg - 0.4}] [expr {$tailg_x + 0.3}] [expr {$yg + 0.4}]
    paint_rect metal3 [expr {$tailg_x - 0.3}] 392.2 [expr {$tailg_x + 0.3}] $yg
    via2 [expr {$tailg_x - 0.3}] 392.2 [expr {$tailg_x + 0.3}] 392.8

    # Take tailref and rsource down from the centre units to their lines under the rows
    set tailref_y [expr {$yd - 6.6}]
    set rsource_y [expr {$yd - 5.8}]
    via2 [expr {$x50 - 0.5}] [expr {$yd + 1.2}] [expr {$x50 + 0.5}] [expr {$yd + 3.0}]
    paint_rect metal3 [expr {$x50 - 0.5}] $tailref_y [expr {$x50 + 0.5}] [expr {$yd + 3.0}]
    via2 [expr {$x52 - 0.5}] [expr {$yr - 3.0}] [expr {$x52 + 0.5}] [expr {$yr - 1.2}]
    paint_rect metal3 [expr {$x52 - 0.5}] $rsource_y [expr {$x52 + 0.5}] [expr {$yr - 1.2}]
    paint_rect metal2 11.7 $tailref_y [expr {$x50 + 0.5}] [expr {$tailref_y + 0.5}]
    via2 [expr {$x50 - 0.5}] $tailref_y [expr {$x50 + 0.5}] [expr {$tailref_y + 0.5}]
    via2 11.7 $tailref_y 12.3 [expr {$tailref_y + 0.5}]
    paint_rect metal2 9.0 $rsource_y [expr {$x52 + 0.5}] [expr {$rsource_y + 0.5}]
    via2 [expr {$x52 - 0.5}] $rsource_y [expr {$x52 + 0.5}] [expr {$rsource_y + 0.5}]
    via2 9.0 $rsource_y 9.9 [expr {$rsource_y + 0.5}]

    # Place the tail resistor, tailref at its top, tailg at its bottom
    set xr 12.0
    set yres 420.0
    place_cell scrim_bias_tail_res $xr $yres
    pillar $xr [expr {$yres + 27.5}] metal3
    paint_rect metal3 [expr {$xr - 0.3}] [expr {$yres + 27.2}] [expr {$xr + 0.3}] $tailref_y
    pillar $xr [expr {$yres - 27.5}] metal2
    paint_rect metal2 3.0 [expr {$yres - 27.8}] [expr {$tailg_x + 0.3}] [expr {$yres - 27.2}]
    via2 2.95 [expr {$yres - 27.85}] 3.65 [expr {$yres - 27.15}]
    via3 2.95 [expr {$yres - 27.85}] 3.65 [expr {$yres - 27.15}]

    # Bring tailref across from its channel to the resistor
    paint_rect metal3 0.3 451.5 [expr {$xr + 0.3}] 452.3

    # Place the input copy in its own well, which is rsource
    set xi 6.0
    set yi 473.0
    place_cell scrim_bias_input_copy $xi $yi
    foreach k {0 1 2 3 4 5} {
        set x [expr {$xi + ($k - 2.5) * 1.29}]
        if {$k % 2 == 0} {
            strip_via $x [expr {$yi + 1.0}] [expr {$yi + 10.0}]
        } else {
            strip_via $x [expr {$yi - 10.0}] [expr {$yi - 1.0}]
        }
    }
    foreach x [list [expr {$xi - 3.795}] [expr {$xi + 3.795}]] {
        strip_via $x [expr {$yi + 1.0}] [expr {$yi + 10.0}]
    }
    paint_rect metal2 [expr {$xi - 3.965}] [expr {$yi + 1.0}] [expr {$xi + 3.965}] [expr {$yi + 10.0}]
    paint_rect metal2 [expr {$xi - 3.4}] [expr {$yi - 10.0}] [expr {$xi + 3.4}] [expr {$yi - 1.0}]

    # Join the input copy's gates to vss, which comes down its own riser from the top band
    paint_rect metal1 [expr {$xi - 3.06}] [expr {$yi - 12.435}] [expr {$xi + 3.06}] [expr {$yi - 12.205}]
    set yv [pad_via $xi [expr {$yi - 12.32}] -1]
    paint_rect metal2 0.3 [expr {$yv - 0.2}] [expr {$xi + 0.2}] [expr {$yv + 0.2}]
    via2 0.3 [expr {$yv - 0.2}] 1.3 [expr {$yv + 0.2}]
    paint_rect metal3 0.3 [expr {$yv - 0.2}] 1.3 490.8

    # Take rsource up from the input copy's sources and well to its line
    paint_rect metal2 [expr {$xi + 3.0}] [expr {$yi + 9.0}] [expr {$xi + 3.9}] 486.0
    via2 [expr {$xi + 3.0}] 485.0 [expr {$xi + 3.9}] 486.0
    paint_rect metal3 [expr {$xi + 3.0}] 485.0 [expr {$xi + 3.9}] [expr {$rsource_y + 0.5}]

    # Take rfold up from the input copy's drains to the top band
    via2 4.5 [expr {$yi - 9.5}] 5.5 [expr {$yi - 1.5}]
    paint_rect metal3 4.5 [expr {$yi - 9.5}] 5.5 489.0

    # Place the xgate resistor, xref at its left end and xgate at its right
    set xx 48.0
    set yx 419.0
    set half [expr {($x_res_segments - 1) * 0.83 / 2.0 + 0.175}]
    place_cell scrim_bias_x_res $xx $yx
    set ends {}
    foreach sign {-1 1} {
        set x [expr {$xx + $sign * ($half - 0.175)}]
        set y [expr {$yx - $x_res_length / 2.0 + 1.0}]
        paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}]
        paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.56}] [expr {$x + 0.145}] [expr {$y + 0.56}]
        lappend ends $x $y
    }
    lassign $ends x_left y_left x_right y_right
    pillar $x_left $y_left metal3
    paint_rect metal3 [expr {$x_left - 0.3}] 384.5 [expr {$x_left + 0.3}] $y_left
    # Join xgate to a top plate of the xgate MIM, at the middle of a MIM row where the plate is whole.
    pillar $x_right $y_right metal4
    paint_rect metal4 [expr {$x_right - 0.3}] [expr {$y_right - 0.3}] [expr {$x_right + 0.3}] 406.5
    paint_rect metal4 [expr {$x_right - 0.3}] 405.9 88.0 406.5

    # Place the xgate diode, gate and drain on xref, source on vdd
    set xd 77.0
    set ydd 400.0
    place_cell scrim_bias_x_diode $xd $ydd
    paint_rect metal1 [expr {$xd - 2.26}] [expr {$ydd - 6.3}] [expr {$xd - 1.8}] [expr {$ydd - 5.9}]
    strip_via [expr {$xd - 2.145}] [expr {$ydd - 3.0}] [expr {$ydd - 1.0}]
    via2 [expr {$xd - 2.35}] [expr {$ydd - 3.0}] [expr {$xd - 1.95}] [expr {$ydd - 1.0}]
    paint_rect metal3 [expr {$xd - 2.45}] 384.5 [expr {$xd - 1.85}] [expr {$ydd - 1.0}]
    paint_rect metal3 1.6 384.5 [expr {$xd - 1.85}] 385.3
    foreach x [list [expr {$xd + 2.145}] [expr {$xd + 2.715}]] {
        strip_via $x [expr {$ydd + 1.0}] [expr {$ydd + 3.0}]
    }
    paint_rect metal2 [expr {$xd + 1.975}] [expr {$ydd + 1.0}] [expr {$vdd_x + 1.5}] [expr {$ydd + 3.0}]
    via2 $vdd_x [expr {$ydd + 1.0}] [expr {$vdd_x + 1.5}] [expr {$ydd + 3.0}]
}

# Draw the gref row's replica, its reference source and the sink resistor above the sink column
proc bias::replica_section {xc gref_y spine_x channel} {
    device_cell scrim_bias_casc_replica sky130_fd_pr__nfet_01v8 {w 6.7 l 0.5 nf 1 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_cref sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 1 guard 1 viagl 90 viagr 90} scrim_bias
    device_cell scrim_bias_sink_res sky130_fd_pr__res_high_po_0p35 {l 53 guard 0} scrim_bias

    # Join the gref row's gates, on top because the row is flipped
    set bar [expr {$gref_y + 12.62}]
    paint_rect metal1 [expr {$xc - 2 * 20.29 + 0.165}] [expr {$bar - 0.115}] [expr {$xc + 2 * 20.29 - 0.165}] [expr {$bar + 0.115}]
    set xg [expr {$xc - 1.5 * 20.29}]
    set yv [pad_via $xg $bar 1]

    # Place the devices
    set xr 216.0
    set yr 444.0
    set xf 222.0
    set yf 444.0
    set xs [expr {$xc + 8.0}]
    set ys 438.0
    place_cell scrim_bias_casc_replica $xr $yr
    place_cell scrim_bias_cref $xf $yf
    place_cell scrim_bias_sink_res $xs $ys 90

    # Run gref along one wire from the gref row, both drains and the resistor's left end
    set res_left [expr {$xs - 27.5}]
    set res_right [expr {$xs + 27.5}]
    paint_rect metal2 [expr {$xr - 0.6}] [expr {$ys - 0.3}] [expr {$res_left + 0.3}] [expr {$ys + 0.3}]
    paint_rect metal2 [expr {$xg - 0.2}] $yv [expr {$xg + 0.2}] [expr {$ys + 0.3}]
    strip_via [expr {$xr - 0.395}] [expr {$yr - 3.0}] [expr {$yr - 1.0}]
    paint_rect metal2 [expr {$xr - 0.565}] [expr {$ys - 0.3}] [expr {$xr - 0.225}] [expr {$yr - 1.0}]
    strip_via [expr {$xf - 1.145}] [expr {$yf + 0.2}] [expr {$yf + 0.8}]
    paint_rect metal2 [expr {$xf - 1.315}] [expr {$ys - 0.3}] [expr {$xf - 0.975}] [expr {$yf + 0.8}]
    pillar $res_left $ys metal2
    set riser [expr {$xf + 6.0}]
    via2 [expr {$riser - 0.3}] [expr {$ys - 0.3}] [expr {$riser + 0.3}] [expr {$ys + 0.3}]
    paint_rect metal2 [expr {$res_left}] [expr {$ys - 0.3}] [expr {$riser + 0.3}] [expr {$ys + 0.3}]
    paint_rect metal3 [expr {$riser - 0.3}] [expr {$ys - 0.3}] [expr {$riser + 0.3}] 489.9

    # Take the resistor's right end to the sinkg spine
    pillar $res_right $ys metal2
    paint_rect metal2 $res_right [expr {$ys - 0.3}] [expr {$spine_x + 0.35}] [expr {$ys + 0.3}]
    via2 [expr {$spine_x - 0.35}] [expr {$ys - 0.35}] [expr {$spine_x + 0.35}] [expr {$ys + 0.35}]
    via3 [expr {$spine_x - 0.35}] [expr {$ys - 0.35}] [expr {$spine_x + 0.35}] [expr {$ys + 0.35}]

    # Tie the replica's ring to the gref row's ring, which is vss
    paint_rect locali [expr {$xr + 0.88}] [expr {$gref_y + 13.0}] [expr {$xr + 1.05}] [expr {$yr - 4.1}]

    # Take rfold up from the replica's source
    strip_via [expr {$xr + 0.395}] [expr {$yr + 1.0}] [expr {$yr + 3.0}]
    via2 [expr {$xr + 0.195}] [expr {$yr + 1.0}] [expr {$xr + 0.595}] [expr {$yr + 3.0}]
    paint_rect metal3 [expr {$xr + 0.095}] [expr {$yr + 1.0}] [expr {$xr + 0.695}] 489.0

    # Bring casc and pbias in from their channel lines
    set yc [pad_via $xr [expr {$yr + 3.625}] 1]
    lassign [dict get $channel casc] c1 c2
    paint_rect metal2 [expr {$xr - 0.2}] [expr {$yc - 0.2}] [expr {$xr + 0.2}] 451.2
    paint_rect metal2 [expr {$xr - 0.2}] 450.8 $c2 451.2
    via2 $c1 450.8 $c2 451.2
    set yp [pad_via $xf [expr {$yf + 1.32}] 1]
    lassign [dict get $channel pbias] p1 p2
    paint_rect metal2 [expr {$xf - 0.2}] [expr {$yp - 0.2}] [expr {$xf + 0.2}] 448.7
    paint_rect metal2 [expr {$xf - 0.2}] 448.3 $p2 448.7
    via2 $p1 448.3 $p2 448.7

    # Feed vdd to the reference source from the xgate column's plate
    foreach x [list [expr {$xf + 1.145}] [expr {$xf + 1.715}]] {
        strip_via $x [expr {$yf - 0.8}] [expr {$yf - 0.2}]
    }
    paint_rect metal2 [expr {$xf + 0.975}] [expr {$yf - 0.8}] [expr {$xf + 1.885}] [expr {$yf - 0.2}]
    paint_rect metal2 [expr {$xf + 1.3}] 441.0 [expr {$xf + 1.885}] [expr {$yf - 0.2}]
    via2 [expr {$xf + 1.3}] 441.0 [expr {$xf + 1.885}] 441.8
    paint_rect metal3 207.0 441.0 [expr {$xf + 1.885}] 441.8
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

    # Set the columns and the channel lines
    set a_half [ring_half $a_fingers]
    set b_half [ring_half $b_fingers]
    set c_half [ring_half $c_fingers]
    set xa [expr {$a_left + $a_half}]
    set xs [expr {$xa + $a_half}]
    set xb [expr {$xs + $b_half}]
    set b_right [expr {$xb + $b_half}]
    set c_left [expr {$b_right + 1.0}]
    set xc [expr {$c_left + $c_half}]
    set c_right [expr {$xc + $c_half}]
    set channel [dict create]
    set x [expr {$c_right + 0.65}]
    foreach name {servo_tail unitref pbias casc} {
        dict set channel $name [list $x [expr {$x + 1.0}]]
        set x [expr {$x + 1.3}]
    }
    set width $x

    # Set the tail rows over the top band, the lower well 1.27 clear of the xgate column's
    set tail_y 497.72
    set top [expr {$tail_y + 25.3}]

    # Draw the columns
    # The tail column keeps its spine on the left, the xgate and sink columns on the right by their ports.
    # The tail and xgate columns share the ring side between them, which carries their common strip bus.
    set plate_bottom [expr {$y0 - 1.3}]
    set a_top [cap_column scrim_bias_pcap4 pfet $a_fingers $xa $a_rows -1 $plate_bottom]
    set b_top [cap_column scrim_bias_pcap6 pfet $b_fingers $xb $b_rows 1 $plate_bottom]
    set c_top [cap_column scrim_bias_ncap4 nfet $c_fingers $xc $c_rows 1 $plate_bottom]

    # Place the gref row flipped on top of the sink column, gates up toward the replica
    set gref_y [expr {$c_top + 13.13}]
    place_cell scrim_bias_ncap4 $xc $gref_y v
    for {set k 0} {$k <= $c_fingers} {incr k} {
        strip_via [expr {$xc + ($k - $c_fingers / 2.0) * $cap_pitch}] [expr {$gref_y - 2.0}] [expr {$gref_y + 2.0}]
    }
    foreach side {-1 1} {
        strip_via [expr {$xc + $side * $c_half}] [expr {$gref_y - 2.0}] [expr {$gref_y + 2.0}]
    }
    paint_rect metal2 [expr {$xc - $c_half - 0.17}] [expr {$gref_y - 2.0}] [expr {$xc + $c_half + 0.17}] [expr {$gref_y + 2.0}]
    paint_rect metal2 [expr {$c_left - 0.25}] $c_top [expr {$c_left + 0.25}] [expr {$gref_y + 2.0}]

    # Paint the plates
    paint_rect metal3 [expr {$a_left + 1.0}] $plate_bottom [expr {$b_right - 0.8}] $a_top
    paint_rect metal3 $xs $plate_bottom [expr {$b_right - 0.8}] 478.0
    paint_rect metal3 $c_left $plate_bottom [expr {$c_right - 0.8}] [expr {$gref_y + 3.0}]

    # Place the MIM capacitors over the columns, top plates on the gate nets
    # Each array keeps its MIM 1.34 um from the metal3 of the spine islands (capm.11).
    mim_array scrim_bias_tail_mim [expr {$a_left + 1.8}] [expr {$y0 + 3.0}] $tail_mim $a_left
    mim_array scrim_bias_x_mim [expr {$xs + 0.6}] [expr {$y0 + 3.5}] $x_mim $b_right
    mim_array scrim_bias_sink_mim [expr {$c_left + 0.8}] [expr {$y0 + 3.0}] $sink_mim $c_right

    # Draw the rails and strap the plates down to them
    paint_rect metal4 0 0 $width 4.0
    paint_rect metal4 0 5.5 $width 9.5
    foreach x {10 40 70 100 130 160 190} {
        paint_rect metal4 $x 5.5 [expr {$x + 4.0}] [expr {$plate_bottom + 0.8}]
        via3 $x $plate_bottom [expr {$x + 4.0}] [expr {$plate_bottom + 0.8}]
    }
    # The sink plate reaches the vss rail on metal2, under the tracks and the vdd rail.
    foreach x {220 250 280} {
        via2 $x $plate_bottom [expr {$x + 2.0}] [expr {$plate_bottom + 0.8}]
        paint_rect metal2 $x 1.0 [expr {$x + 2.0}] [expr {$plate_bottom + 0.8}]
        via2 $x 1.0 [expr {$x + 2.0}] 2.5
        via3 $x 1.0 [expr {$x + 2.0}] 2.5
    }

    # Draw the bottom rows and run the tracks out to their channels
    lassign [bottom] track_y reach
    set ends [dict create \
        iref {3.0 right} ncas {- right} \
        pbias [list - [lindex [dict get $channel pbias] 1]] \
        unitref [list - [lindex [dict get $channel unitref] 1]] \
        servo_tail [list - [lindex [dict get $channel servo_tail] 1]] \
        tailref {0.3 right} xref {1.6 right}]
    dict for {name span} $track_y {
        lassign $span t1 t2
        set xs_list [dict get $reach $name]
        lassign [dict get $ends $name] left right
        set x1 [expr {$left eq "-" ? [tcl::mathfunc::min {*}$xs_list] - 0.3 : $left}]
        set x2 [expr {$right eq "right" ? [tcl::mathfunc::max {*}$xs_list] + 0.3 : $right}]
        paint_rect metal3 $x1 $t1 $x2 $t2
    }
    paint_rect metal3 3.0 0 4.0 [lindex [dict get $track_y iref] 1]
    paint_rect metal3 0.3 [lindex [dict get $track_y tailref] 0] 1.3 452.3
    paint_rect metal3 1.6 [lindex [dict get $track_y xref] 0] 2.6 385.3
    foreach name {servo_tail unitref pbias} {
        lassign [dict get $channel $name] x1 x2
        paint_rect metal3 $x1 [lindex [dict get $track_y $name] 0] $x2 $top
    }
    lassign [dict get $channel casc] x1 x2
    paint_rect metal3 $x1 450.8 $x2 $top

    # Extend the tail spine up to the tail resistor and the sink spine up to its port
    paint_rect metal4 [expr {$a_left - 0.4}] $a_top [expr {$a_left + 0.4}] 393.0
    paint_rect metal4 [expr {$c_right - 0.4}] $c_top [expr {$c_right + 0.4}] 489.7

    # Draw the tail section, with vdd up from the tail plate on a metal3 bar into the lower row's strap
    set vdd_x 83.0
    tail_section 143.6 $tail_y $top $vdd_x [list 109.5 110.5 113.5 114.5 [expr {$b_right - 0.5}] [expr {$b_right + 0.5}]]
    paint_rect metal3 $vdd_x [expr {$a_top - 0.6}] [expr {$vdd_x + 1.5}] [expr {$tail_y - 1.2}]

    # Draw the replica section
    replica_section $xc $gref_y $c_right $channel

    # Draw the top band lines
    paint_rect metal2 4.5 488.5 [expr {216.0 + 0.695}] 489.0
    via2 4.5 488.5 5.5 489.0
    via2 216.1 488.5 216.7 489.0
    paint_rect metal2 113.5 489.4 228.3 489.9
    via2 227.7 489.4 228.3 489.9
    paint_rect metal2 0.3 490.3 260.6 490.8
    via2 0.3 490.3 1.3 490.8
    via2 260.0 490.3 260.6 490.8
    via2 260.0 [expr {$gref_y - 1.0}] 260.6 [expr {$gref_y + 1.0}]
    paint_rect metal3 260.0 [expr {$gref_y - 1.0}] 260.6 490.8

    # Run the port stubs up to the top edge
    via2 109.5 488.5 110.5 489.0
    paint_rect metal3 109.5 488.5 110.5 $top
    via2 113.5 489.4 114.5 489.9
    paint_rect metal3 113.5 489.4 114.5 $top
    paint_rect metal4 [expr {$b_right - 0.4}] $b_top [expr {$b_right + 0.4}] 489.7
    via3 [expr {$b_right - 0.5}] 488.9 [expr {$b_right + 0.4}] 489.7
    paint_rect metal3 [expr {$b_right - 0.5}] 488.9 [expr {$b_right + 0.5}] $top
    via3 [expr {$c_right - 0.6}] 488.9 [expr {$c_right + 0.25}] 489.7
    paint_rect metal3 [expr {$c_right - 0.75}] 488.9 [expr {$c_right + 0.25}] $top

    # Label the ports in the order of the subcircuit
    set pins [dict create \
        vdd [list metal4 0 5.5 $width 9.5] \
        vss [list metal4 0 0 $width 4.0] \
        iref {metal3 3.0 0 4.0 1.0} \
        source [list metal4 0 [expr {$top - 2.0}] 10.0 $top] \
        casc [list metal3 {*}[lindex [dict get $channel casc] 0] [expr {$top - 1.0}] [lindex [dict get $channel casc] 1] $top] \
        sinkg [list metal3 [expr {$c_right - 0.75}] [expr {$top - 1.0}] [expr {$c_right + 0.25}] $top] \
        xgate [list metal3 [expr {$b_right - 0.5}] [expr {$top - 1.0}] [expr {$b_right + 0.5}] $top] \
        pbias [list metal3 [lindex [dict get $channel pbias] 0] [expr {$top - 1.0}] [lindex [dict get $channel pbias] 1] $top] \
        unitref [list metal3 [lindex [dict get $channel unitref] 0] [expr {$top - 1.0}] [lindex [dict get $channel unitref] 1] $top] \
        servo_tail [list metal3 [lindex [dict get $channel servo_tail] 0] [expr {$top - 1.0}] [lindex [dict get $channel servo_tail] 1] $top] \
        gref [list metal3 113.5 [expr {$top - 1.0}] 114.5 $top] \
        rfold [list metal3 109.5 [expr {$top - 1.0}] 110.5 $top]]
    set ports [dict create]
    set index 0
    dict for {name pin} $pins {
        dict set ports $name [label_port $name [incr index] {*}$pin]
    }
    return $ports
}
