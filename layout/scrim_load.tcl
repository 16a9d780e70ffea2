# scrim-preamp load array layout

namespace eval scrim_load {
    # Row 0 of the unit array, left to right (A and F fed back, B and O output, R the servo's reference diode,
    # C the centre column).
    # Row 1 is row 0 with the sides exchanged, row 3 is row 0 reversed and row 2 is row 3 with the sides exchanged,
    # so every group but the single units has its centroid at the centre of the array.
    # The centre column holds the single units between rows 1 and 2, with a fixed unit of each side above and below.
    variable row0 {
        B A O3 A B A B A R B A O3 A F2 A B A B
        C
        B A F3 A B R A B A F1 A F3 A O2 A B A B
    }
    variable centre {A F0 O0 B}
    variable exchange {A B B A F3 O3 F2 O2 F1 O1 F0 O0 O3 F3 O2 F2 O1 F1 O0 F0 R R C C}
    variable nets {
        A {mirror mirror} B {mirror out}
        F3 {fb3 mirror} F2 {fb2 mirror} F1 {fb1 mirror} F0 {fb0 mirror}
        O3 {og3 out} O2 {og2 out} O1 {og1 out} O0 {og0 out}
        R {unitref unitref}
    }
    variable pitch 3.94
    variable ports {vdd mirror hold xgate out vss fb3 fb2 fb1 fb0 og3 og2 og1 og0 unitref}
}

# Stack wires upwards from y, each a name and a height, a gap apart
# A wire named space only adds to the gap.
proc scrim_load::stack {y gap wires} {
    set result {}
    foreach {name height} $wires {
        if {$name ne "space"} {
            dict set result $name [list $y [expr {$y + $height}]]
        }
        set y [expr {$y + $height + $gap}]
    }
    return $result
}

# Return the top edge of a stack
proc scrim_load::top_of {wires} {
    return [lindex [dict values $wires] end 1]
}

# Run a metal1 stub from y to a via1 centred at yv
proc scrim_load::stub {x1 x2 y yv} {
    if {$yv < $y} {
        paint_rect metal1 $x1 [expr {$yv - 0.16}] $x2 $y
    } else {
        paint_rect metal1 $x1 $y $x2 [expr {$yv + 0.16}]
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    paint_rect via1 [expr {$xm - 0.13}] [expr {$yv - 0.13}] [expr {$xm + 0.13}] [expr {$yv + 0.13}]
}

# Cut via2 where a metal3 strap crosses a metal2 wire
proc scrim_load::cross {x1 x2 y1 y2} {
    paint_rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$y2 - 0.05}]
}

# Paint a tap strip along a contact rectangle, with metal1 over it unless told otherwise
proc scrim_load::tap {type x1 y1 x2 y2 {metal 1}} {
    paint_rect ${type}sd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    paint_rect ${type}sc $x1 $y1 $x2 $y2
    paint_rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    if {$metal} {
        paint_rect mcon $x1 $y1 $x2 $y2
        paint_rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
}

# Stack vias from metal1 up to metal3 or metal4 at x y
proc scrim_load::pillar {x y top} {
    set layers {metal1 0.25 via1 0.13 metal2 0.25 via2 0.14 metal3 0.3}
    if {$top eq "metal4"} {
        lappend layers via3 0.16 metal4 0.3
    }
    foreach {layer half} $layers {
        paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc draw_scrim_load {} {
    return [scrim_load::draw]
}

proc scrim_load::draw {} {
    variable row0
    variable centre
    variable exchange
    variable nets
    variable pitch
    variable ports

    # Draw the devices
    device_cell scrim_load_unit sky130_fd_pr__pfet_01v8_lvt {w 2.8 l 3 nf 1 guard 0 botc 0} scrim_load
    device_cell scrim_load_source sky130_fd_pr__pfet_01v8_lvt {w 12 l 4 nf 34 guard 0 topc 0} scrim_load
    device_cell scrim_load_diode sky130_fd_pr__pfet_01v8 {w 24 l 1 nf 14 botc 0 viagb 100} scrim_load
    device_cell scrim_load_res sky130_fd_pr__res_high_po_0p35 {l 43.3 nx 10 snake 1 viagt 100} scrim_load
    device_cell scrim_load_cap sky130_fd_pr__cap_mim_m3_1 {w 25 l 25 nx 8 ny 5} scrim_load

    # Set the columns
    # The output diode fixes the array's right end, so the array is off centre and its left straps run over the hold resistor.
    set width 224.5
    set xs 93.575
    set xd 193.5
    set xr 5.2
    set xm 112.14
    set xu [expr {$xs + 1.8}]
    set mirror_left {2.92 5.92}
    set vdd_left {6.92 9.92}
    set mirror_right {169.1 172.1}
    set out_right {173.1 176.1}
    set vdd_right {177.1 180.1}
    set well_left 10.92
    set well_right [expr {$xs + 74.525}]
    set tap_left [expr {$well_left + 0.5}]
    set columns [expr {[llength $row0] + 2}]
    set xa [expr {$well_left + 3.855}]

    # Stack the current source, the two pairs of unit rows and their channels
    # The mirror wires keep 0.8 um from their neighbours, against the 0.3 um of the others.
    # Rows 1 and 2 share the mirror wire between the pairs, because their stubs reach it from opposite sides.
    set ys 10.1
    set gate_wires {og0 0.5 og1 0.5 og2 0.5 og3 0.5 mirror 0.5 fb0 0.5 fb1 0.5 fb2 0.5 fb3 0.5 unitref 0.5}
    set first [stack [expr {$ys + 6.68}] 0.3 {vdd_b 2.0 space 0.2 mirror 1.2 space 0.2 out 1.0 vdd 1.5}]
    set bottoms [list $first]
    set rows_y {}
    set pairs {}
    foreach pair {0 1} {
        set y0 [expr {[top_of [lindex $bottoms end]] + 2.1}]
        set gates [stack [expr {$y0 + 2.1}] 0.5 $gate_wires]
        set y1 [expr {[top_of $gates] + 2.1}]
        set top [stack [expr {$y1 + 2.1}] 0.3 {vdd 1.5 out 1.0 space 0.2 mirror 1.2}]
        lappend rows_y $y0 $y1
        lappend pairs [dict create bottom [lindex $bottoms end] gates $gates top $top]
        if {$pair == 0} {
            set next [stack [expr {[top_of $top] + 0.8}] 0.3 {out 1.0 vdd 1.5}]
            lappend bottoms [dict merge [dict create mirror [dict get $top mirror]] $next]
        }
    }
    set yn [expr {[top_of $top] + 0.425}]
    set yb [expr {$yn + 4.0}]
    set ym [expr {$yb + 67.9}]
    set yr [expr {$yb - 20.5}]
    set yd 16.5

    # Build the four rows from row 0 and set the centre column
    set row1 [lmap token $row0 {dict get $exchange $token}]
    set row3 [lreverse $row0]
    set row2 [lmap token $row3 {dict get $exchange $token}]
    set middle [expr {[llength $row0] / 2}]
    set rows {}
    foreach tokens [list $row0 $row1 $row2 $row3] token $centre {
        lappend rows [lreplace $tokens $middle $middle $token]
    }

    # Place the unit rows, with a dummy at each end
    # Each pair faces its gate channel, the lower row upright and the upper row flipped.
    set reach {}
    foreach tokens $rows y $rows_y orient {0 v 0 v} side {1 -1 1 -1} pair {0 0 1 1} {
        set sd [dict get [lindex $pairs $pair] [expr {$side == 1 ? "bottom" : "top"}]]
        set gates [dict get [lindex $pairs $pair] gates]
        set tokens [list D {*}$tokens D]
        for {set j 0} {$j < $columns} {incr j} {
            set x [expr {$xa + $j * $pitch}]
            set token [lindex $tokens $j]
            place_cell scrim_load_unit $x $y $orient
            set strips [list vdd 1.515]
            if {$token eq "D"} {
                # Tie a dummy's gate to its source
                set gate ""
                lappend strips vdd -1.775
                paint_rect metal1 [expr {$x + 1.0}] [expr {$y + $side * 1.0}] [expr {$x + 1.76}] [expr {$y + $side * 1.655}]
            } else {
                lassign [dict get $nets $token] gate drain
                if {$drain eq $gate} {
                    # Tie a diode unit's drain to its gate
                    paint_rect metal1 [expr {$x - 1.76}] [expr {$y + $side * 1.0}] [expr {$x - 1.0}] [expr {$y + $side * 1.655}]
                } else {
                    lappend strips $drain -1.775
                }
            }
            foreach {net x1} $strips {
                lassign [dict get $sd $net] b1 b2
                set yv [expr {($b1 + $b2) / 2.0}]
                if {$net eq "mirror" && $side == 1 && $pair == 0} {
                    set yv [expr {$b2 - 0.2}]
                }
                stub [expr {$x + $x1}] [expr {$x + $x1 + 0.26}] [expr {$y - $side * 0.2}] $yv
            }
            if {$gate ne ""} {
                lassign [dict get $gates $gate] b1 b2
                set xg [expr {$x + $side * 0.21}]
                stub [expr {$xg - 0.13}] [expr {$xg + 0.13}] [expr {$y + $side * 1.5}] [expr {($b1 + $b2) / 2.0}]
                dict lappend reach [list $pair $gate] $xg
            }
        }
    }

    # Place the current source and strap its fingers
    # Its drains share the lower half of the first mirror wire, the unit drains of row 0 the upper half.
    place_cell scrim_load_source $xs $ys
    paint_rect metal1 [expr {$xs - 72.765}] [expr {$ys - 6.6}] [expr {$xs + 72.765}] [expr {$ys - 6.025}]
    for {set i 0} {$i <= 34} {incr i} {
        set x [expr {$xs + ($i - 17) * 4.29}]
        lassign [dict get $first vdd_b] b1 b2
        set yv [expr {($b1 + $b2) / 2.0}]
        if {$i % 2} {
            set yv [expr {[lindex [dict get $first mirror] 0] + 0.2}]
        }
        stub [expr {$x - 0.13}] [expr {$x + 0.13}] [expr {$ys + 5.5}] $yv
    }

    # Draw the channel wires
    set buses [dict create mirror {} out {} vdd {}]
    foreach block $pairs {
        foreach sd [dict values [dict filter $block key bottom top]] {
            dict for {net span} $sd {
                lassign $span b1 b2
                switch $net {
                    mirror {paint_rect metal2 [lindex $mirror_left 0] $b1 [lindex $mirror_right 1] $b2}
                    out {paint_rect metal2 [expr {$xa - 0.5}] $b1 [lindex $out_right 1] $b2}
                    default {paint_rect metal2 [lindex $vdd_left 0] $b1 [lindex $vdd_right 1] $b2}
                }
                dict lappend buses [string map {vdd_b vdd} $net] $span
            }
        }
    }
    foreach pair {0 1} {
        dict for {net span} [dict get [lindex $pairs $pair] gates] {
            lassign $span b1 b2
            if {$net eq "mirror"} {
                paint_rect metal2 [lindex $mirror_left 0] $b1 [lindex $mirror_right 1] $b2
                dict lappend buses mirror $span
            } elseif {$net eq "unitref"} {
                set ends [list $xu {*}[dict get $reach [list $pair $net]]]
                paint_rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.5}] $b1 \
                    [expr {[tcl::mathfunc::max {*}$ends] + 0.5}] $b2
                paint_rect via2 [expr {$xu - 0.2}] [expr {$b1 + 0.05}] [expr {$xu + 0.2}] [expr {$b2 - 0.05}]
            } else {
                # A wire with no unit of its own in this channel still carries the net to the joining strips.
                set xg [expr {$width - 10.5}]
                if {[dict exists $reach [list $pair $net]]} {
                    set xg [tcl::mathfunc::min {*}[dict get $reach [list $pair $net]]]
                }
                paint_rect metal2 [expr {$xg - 0.5}] $b1 [expr {$width - 1.0}] $b2
            }
        }
    }
    foreach net {mirror out vdd} {
        dict set buses $net [lsort -unique -real -index 0 [dict get $buses $net]]
    }

    # Join the switched gate wires of the two channels on metal3 strips left of the pins
    set strip_x [expr {$width - 3.3}]
    foreach net {fb3 fb2 fb1 fb0 og3 og2 og1 og0} {
        set spans [lmap block $pairs {dict get $block gates $net}]
        paint_rect metal3 [expr {$strip_x - 0.3}] [lindex $spans 0 0] [expr {$strip_x + 0.3}] [lindex $spans 1 1]
        foreach span $spans {
            lassign $span b1 b2
            paint_rect via2 [expr {$strip_x - 0.2}] [expr {$b1 + 0.11}] [expr {$strip_x + 0.2}] [expr {$b2 - 0.11}]
        }
        set strip_x [expr {$strip_x - 0.9}]
    }

    # Tie the well at both ends and along the top
    paint_rect nwell $well_left 2.5 $well_right [expr {$yn + 1.0}]
    foreach x [list $tap_left [expr {$xs + 73.725}]] {
        tap n $x 2.9 [expr {$x + 0.17}] [expr {$yn + 0.17}]
        foreach span [dict get $buses vdd] {
            lassign $span b1 b2
            paint_rect via1 [expr {$x - 0.045}] [expr {$b1 + 0.1}] [expr {$x + 0.215}] [expr {$b2 - 0.1}]
        }
    }
    tap n $tap_left $yn [expr {$xs + 73.895}] [expr {$yn + 0.17}]

    # Tie the well in each gate channel and below the current source too
    # These strips are local interconnect only, so that the stubs and the gate bar cross them.
    # Without them the middle of a pair is more than 15 um from a tap (LU.3).
    foreach block $pairs {
        set yt [expr {[lindex [dict get $block gates mirror] 0] + 0.165}]
        tap n $tap_left $yt [expr {$xs + 73.895}] [expr {$yt + 0.17}] 0
    }
    tap n $tap_left 2.9 [expr {$xs + 73.895}] 3.07 0

    # Draw the straps
    set first_mirror [lindex [dict get $first mirror] 0]
    set last_mirror [lindex [dict get $top mirror] 1]
    paint_rect metal3 [lindex $mirror_left 0] 0 [lindex $mirror_left 1] $yb
    paint_rect metal3 [lindex $mirror_right 0] $first_mirror [lindex $mirror_right 1] $last_mirror
    paint_rect metal3 [lindex $out_right 0] 2.5 [lindex $out_right 1] [lindex [dict get $top out] 1]
    foreach strap [list $vdd_left $vdd_right] {
        paint_rect metal3 [lindex $strap 0] [lindex [dict get $first vdd_b] 0] [lindex $strap 1] [expr {$yb + 2.5}]
        foreach span [dict get $buses vdd] {cross {*}$strap {*}$span}
    }
    foreach strap [list $mirror_left $mirror_right] {
        foreach span [dict get $buses mirror] {cross {*}$strap {*}$span}
    }
    foreach span [dict get $buses out] {cross {*}$out_right {*}$span}

    # Tie the substrate along the bottom edge and beside the diode
    tap p 0.8 1.215 [expr {$width - 0.8}] 1.385
    tap p 181.2 1.215 181.37 [expr {$yd + 13.0}]

    # Place the output diode, with source and guard ring on out, gate and drain on vss
    place_cell scrim_load_diode $xd $yd
    paint_rect metal1 181.14 [expr {$yd + 12.025}] [expr {$xd + 8.865}] [expr {$yd + 12.6}]
    for {set i 0} {$i <= 14} {incr i} {
        set x [expr {$xd + ($i - 7) * 1.29}]
        if {$i % 2} {
            paint_rect metal1 [expr {$x - 0.115}] [expr {$yd + 11.7}] [expr {$x + 0.115}] [expr {$yd + 12.1}]
        } else {
            paint_rect metal1 [expr {$x - 0.115}] [expr {$yd - 12.7}] [expr {$x + 0.115}] [expr {$yd - 12.0}]
        }
    }
    paint_rect metal1 [expr {$xd - 1.0}] 2.9 [expr {$xd + 1.0}] [expr {$yd - 12.6}]
    pillar $xd 3.3 metal3
    paint_rect metal3 [lindex $out_right 0] 2.5 $width 5.5

    # Place the hold resistor upside down, hold on its left end and mirror on its right
    place_cell scrim_load_res $xr $yr v
    paint_rect metal1 [expr {$xr - 4.0}] 1.0 [expr {$xr + 4.0}] [expr {$yr - 22.0}]
    foreach x [list [expr {$xr - 3.735}] [expr {$xr + 3.735}]] {
        paint_rect mcon [expr {$x - 0.085}] [expr {$yr + 19.65}] [expr {$x + 0.085}] [expr {$yr + 21.5}]
        paint_rect metal1 [expr {$x - 0.145}] [expr {$yr + 19.59}] [expr {$x + 0.145}] [expr {$yr + 21.56}]
    }
    pillar [expr {$xr - 3.735}] [expr {$yb + 0.3}] metal4
    set xt [expr {$xr + 3.735}]
    set yt [expr {$yb - 0.7}]
    paint_rect metal1 [expr {$xt - 0.25}] [expr {$yt - 0.25}] [expr {$xt + 0.25}] [expr {$yt + 0.25}]
    paint_rect via1 [expr {$xt - 0.13}] [expr {$yt - 0.13}] [expr {$xt + 0.13}] [expr {$yt + 0.13}]
    paint_rect metal2 [lindex $mirror_left 0] [expr {$yt - 0.25}] [expr {$xt + 0.25}] [expr {$yt + 0.25}]
    cross {*}$mirror_left [expr {$yt - 0.25}] [expr {$yt + 0.25}]

    # Place the hold capacitor, join its bottom plates and bring its top plates down to the bar
    place_cell scrim_load_cap $xm $ym
    paint_rect metal3 [expr {$xm - 111.64}] [expr {$ym - 65.9}] [expr {$xm + 111.64}] [expr {$ym + 67.1}]
    paint_rect metal4 0.8 $yb [expr {$width - 0.5}] [expr {$yb + 1.0}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$xm + ($k - 3.5) * 28.06 - 0.73}]
        paint_rect metal4 [expr {$x - 0.26}] $yb [expr {$x + 0.26}] [expr {$ym - 66.5}]
    }

    # Bring xgate down from the gate bar of the current source
    paint_rect via1 [expr {$xs - 0.13}] [expr {$ys - 6.44}] [expr {$xs + 0.13}] [expr {$ys - 6.18}]
    paint_rect metal2 [expr {$xs - 0.5}] [expr {$ys - 6.6}] [expr {$xs + 0.5}] [expr {$ys - 6.025}]
    paint_rect via2 [expr {$xs - 0.14}] [expr {$ys - 6.45}] [expr {$xs + 0.14}] [expr {$ys - 6.17}]
    paint_rect metal3 [expr {$xs - 0.5}] 0 [expr {$xs + 0.5}] [expr {$ys - 6.025}]

    # Bring unitref down from the upper gate channel, beside xgate
    set unitref_top [lindex [dict get [lindex $pairs 1] gates unitref] 1]
    paint_rect metal3 [expr {$xu - 0.3}] 0 [expr {$xu + 0.3}] $unitref_top

    # Bring hold down from the bar and vss up from the substrate strip
    set yh [expr {$yb - 1.5}]
    paint_rect metal4 [expr {$width - 2.5}] $yh [expr {$width - 0.5}] [expr {$yb + 1.0}]
    paint_rect via3 [expr {$width - 2.3}] [expr {$yh + 0.34}] [expr {$width - 1.0}] [expr {$yh + 0.66}]
    paint_rect via1 184.0 1.17 196.0 1.43
    paint_rect metal2 183.9 1.05 196.1 1.55
    paint_rect via2 184.0 1.16 196.0 1.44

    # Set the pins
    set pins [dict create \
        vdd [list 0.5 [expr {$ym + 66.1}] [expr {$xm + 111.64}] [expr {$ym + 67.1}]] \
        mirror [list [lindex $mirror_left 0] 0 [lindex $mirror_left 1] 3.0] \
        hold [list [expr {$width - 2.5}] $yh $width [expr {$yh + 1.0}]] \
        xgate [list [expr {$xs - 0.5}] 0 [expr {$xs + 0.5}] 1.0] \
        out [list [expr {$width - 3.0}] 2.5 $width 5.5] \
        vss [list 183.6 0 196.4 1.6] \
        unitref [list [expr {$xu - 0.5}] 0 [expr {$xu + 0.5}] 1.0]]
    foreach net {fb3 fb2 fb1 fb0 og3 og2 og1 og0} {
        lassign [dict get [lindex $pairs 0] gates $net] b1 b2
        dict set pins $net [list [expr {$width - 2.5}] $b1 $width $b2]
        paint_rect via2 [expr {$width - 2.3}] [expr {$b1 + 0.11}] [expr {$width - 1.1}] [expr {$b2 - 0.11}]
    }

    # Label the pins in the order of the subcircuit
    set result {}
    set index 1
    foreach name $ports {
        paint_rect metal3 {*}[dict get $pins $name]
        label $name c metal3
        port make $index
        incr index
        dict set result $name [list metal3 {*}[lmap value [dict get $pins $name] {expr {round($value * 1000) / 1000.0}}]]
    }
    return $result
}
