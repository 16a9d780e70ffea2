# scrim-preamp macro layout

namespace eval macro {
    variable track_pitch 1.6
    variable track_width 0.8

    # ends of each channel net, a block and its port, one track each from the band's top upward
    variable ends {
        servo_tail {bias servo_tail servo servo_tail}
        pbias {bias pbias cascode_bias pbias}
        casc {core casc bias casc cascode_bias casc}
        rfold {core rfold bias rfold}
        gref {core refg bias gref}
        xgate {core xgate bias xgate servo xgate}
        unitref {core unitref bias unitref servo unitref}
        mirror {core mirror servo mirror}
        sinkg {core sinkg bias sinkg}
        trim3 {core trim3}
        trim2 {core trim2}
        trim1 {core trim1}
        trim0 {core trim0}
    }
}

# Paint metal1 to metal4 over a rectangle, with vias 0.1 um inside it
proc macro::stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3 metal4} {
        paint_rect $layer $x1 $y1 $x2 $y2
    }
    foreach via {via1 via2 via3} {
        paint_rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Route one channel net: a metal2 track and a metal3 drop from every port to it
# A metal4 port steps 2 um out of its block on metal4 and drops to metal3 there, because the blocks keep other nets
# on metal3 under it, right up to their edges.
proc macro::route {ends track_y edge_x} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    set drops {}
    set left ""
    set right ""
    foreach {side shape} $ends {
        lassign $shape layer x1 y1 x2 y2
        if {$x2 - $x1 > 3.0} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 1.5}]
            set x2 [expr {$middle + 1.5}]
        }
        set outward [expr {$side eq "core" ? -1.0 : 1.0}]
        set from [expr {$side eq "core" ? $y1 : $y2}]
        if {$layer eq "metal4"} {
            set step [expr {$from + 2.0 * $outward}]
            set from [expr {$from + 0.6 * $outward}]
            paint_rect metal4 $x1 [expr {$from - 0.6 * $outward}] $x2 $step
            core::via3 $x1 $from $x2 $step
        }
        set to [expr {$track_y + $half * $outward}]
        paint_rect metal3 $x1 $from $x2 $to
        paint_rect via2 [expr {$x1 + 0.05}] [expr {$track_y - $half + 0.05}] [expr {$x2 - 0.05}] [expr {$track_y + $half - 0.05}]
        lappend drops [list $x1 [expr {min($from, $to)}] $x2 [expr {max($from, $to)}]]
        set left [expr {$left eq "" ? $x1 : min($left, $x1)}]
        set right [expr {$right eq "" ? $x2 : max($right, $x2)}]
    }
    if {$edge_x ne ""} {
        set right $edge_x
    }
    paint_rect metal2 $left [expr {$track_y - $half}] $right [expr {$track_y + $half}]
    return $drops
}

# Refuse two channel nets whose metal3 drops come closer than 0.3 um
proc macro::check_drops {drops} {
    set names [dict keys $drops]
    foreach first $names {
        foreach second $names {
            if {[string compare $first $second] >= 0} {
                continue
            }
            foreach a [dict get $drops $first] {
                foreach b [dict get $drops $second] {
                    lassign $a ax1 ay1 ax2 ay2
                    lassign $b bx1 by1 bx2 by2
                    if {$ax1 < $bx2 + 0.299 && $bx1 < $ax2 + 0.299 && $ay1 < $by2 + 0.299 && $by1 < $ay2 + 0.299} {
                        error "channel drops of $first and $second collide: $a and $b"
                    }
                }
            }
        }
    }
}

proc draw_scrim_preamp {} {
    global ports boxes
    variable macro::ends
    variable macro::track_pitch

    # set the margins
    # The left margin carries the tail's riser to the input's source plane, the right one the supply rails.
    set ring_edge 0.5
    set core_x 11.0
    set band_y 3.0

    # place the bias block at the left of a band under the core
    lassign $boxes(scrim_bias) bias_x1 bias_y1 bias_x2 bias_y2
    set placed(bias) [core::place scrim_bias [expr {$core_x - $bias_x1}] [expr {$band_y - $bias_y1}]]
    set column_x [expr {$core_x + $bias_x2 - $bias_x1 + 3.0}]
    set band_top [expr {$band_y + $bias_y2 - $bias_y1}]

    # place the cascode bias at the foot of the column to its right, on the band's rails
    lassign $boxes(scrim_cascode_bias) x1 y1 x2 y2
    set placed(cascode_bias) [core::place scrim_cascode_bias [expr {$column_x - $x1}] [expr {$band_y - $y1}]]
    set cascode_top [expr {$band_y + $y2 - $y1}]

    # place the servo at the head of the column, clear of the cascode bias's casc line
    lassign $boxes(scrim_servo) x1 y1 x2 y2
    set servo_x [expr {[core::edge $placed(cascode_bias) casc x2] + 0.9}]
    set placed(servo) [core::place scrim_servo [expr {$servo_x - $x1}] [expr {$band_top - $y2}]]
    set servo_right [expr {$servo_x + $x2 - $x1}]

    # take pbias past the servo on its right
    lassign [dict get $placed(cascode_bias) pbias] - pbias_x1 - pbias_x2 -
    set jog_y [expr {$cascode_top + 2.0}]
    set pbias_x [expr {$servo_right + 1.5}]
    paint_rect metal3 $pbias_x1 $cascode_top $pbias_x2 [expr {$jog_y + 1.0}]
    paint_rect metal3 $pbias_x1 $jog_y [expr {$pbias_x + 1.0}] [expr {$jog_y + 1.0}]
    dict set placed(cascode_bias) pbias [list metal3 $pbias_x $jog_y [expr {$pbias_x + 1.0}] [expr {$jog_y + 1.0}]]
    set column_right [expr {max($column_x + $x2 - $x1, $pbias_x + 1.0)}]

    # place the core above the channel
    set channel_y [expr {$band_top + 2.0}]
    set core_y [expr {$channel_y + [dict size $ends] * $track_pitch + 2.0}]
    lassign $boxes(scrim_core) core_x1 core_y1 core_x2 core_y2
    set placed(core) [core::place scrim_core [expr {$core_x - $core_x1}] [expr {$core_y - $core_y1}]]
    set core_right [expr {$core_x + $core_x2 - $core_x1}]
    set core_top [expr {$core_y + $core_y2 - $core_y1}]

    # set the right margin and the outline
    set vdd_x [list [expr {max($core_right, $column_right) + 2.0}] [expr {max($core_right, $column_right) + 6.0}]]
    set vss_x [list [expr {[lindex $vdd_x 1] + 1.5}] [expr {[lindex $vdd_x 1] + 5.5}]]
    set width [expr {[lindex $vss_x 1] + 2.5}]
    set height [expr {$core_top + 3.0}]

    # run the channel
    set drops [dict create]
    set track_y [expr {$channel_y + $track_pitch / 2.0}]
    dict for {name net_ends} $ends {
        set shapes {}
        foreach {block port} $net_ends {
            lappend shapes [expr {$block eq "core" ? "core" : "band"}] [dict get $placed($block) $port]
        }
        set edge_x [expr {[string match trim* $name] ? $width : ""}]
        dict set drops $name [macro::route $shapes $track_y $edge_x]
        dict set track_of $name $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    macro::check_drops $drops

    # join the tail to the input's source plane up the left margin
    lassign [dict get $placed(bias) source] - source_x1 source_y1 source_x2 source_y2
    lassign [dict get $placed(core) bypass] - bypass_x1 bypass_y1 bypass_x2 bypass_y2
    set riser {3.0 9.0}
    paint_rect metal4 [lindex $riser 0] [expr {$source_y2 - 6.0}] $source_x2 $source_y2
    set bypass_pin [list [expr {$bypass_y1 + 1.0}] [expr {$bypass_y1 + 50.0}]]
    paint_rect metal4 [lindex $riser 0] [expr {$source_y2 - 6.0}] [lindex $riser 1] [lindex $bypass_pin 1]
    paint_rect metal4 0 [lindex $bypass_pin 0] [expr {$bypass_x1 + 2.0}] [lindex $bypass_pin 1]

    # take the in pin to the left edge above the bypass pin
    lassign [dict get $placed(core) in] - in_x1 in_y1 in_x2 in_y2
    set in_pin [list [expr {[lindex $bypass_pin 1] + 5.0}] [expr {$in_y2 - 1.0}]]
    paint_rect metal3 0 [lindex $in_pin 0] [expr {$in_x1 + 2.0}] [lindex $in_pin 1]

    # take out to the right edge
    lassign [dict get $placed(core) out] - out_x1 out_y1 out_x2 out_y2
    paint_rect metal3 [expr {$out_x2 - 1.0}] $out_y1 $width $out_y2

    # take iref down to the bottom edge
    lassign [dict get $placed(bias) iref] - iref_x1 iref_y1 iref_x2 iref_y2
    paint_rect metal3 $iref_x1 0 $iref_x2 [expr {$iref_y1 + 1.0}]

    # join the band's rails and run them to the right margin
    foreach name {vss vdd} x2 [list [lindex $vss_x 1] [lindex $vdd_x 1]] {
        lassign [dict get $placed(bias) $name] - x1 y1 - y2
        paint_rect metal4 $x1 $y1 $x2 $y2
    }

    # run the servo's rails to the right margin, vss under the vdd riser on metal3
    lassign [dict get $placed(servo) vdd] - - y1 x2 y2
    paint_rect metal4 $x2 $y1 [lindex $vdd_x 1] $y2
    lassign [dict get $placed(servo) vss] - - y1 x2 y2
    set bridge_x [expr {[lindex $vdd_x 0] - 1.0}]
    paint_rect metal4 $x2 $y1 $bridge_x $y2
    core::via3 [expr {$bridge_x - 2.0}] $y1 $bridge_x $y2
    paint_rect metal3 [expr {$bridge_x - 2.0}] $y1 [lindex $vss_x 1] $y2
    core::via3 [lindex $vss_x 0] $y1 [lindex $vss_x 1] $y2

    # run vdd up the right margin to the core's top rail
    lassign [dict get $placed(bias) vdd] - - vdd_y1 - -
    lassign [dict get $placed(core) vdd] - - core_vdd_y1 core_vdd_x2 core_vdd_y2
    paint_rect metal4 [lindex $vdd_x 0] $vdd_y1 [lindex $vdd_x 1] $height
    paint_rect metal3 [expr {$core_vdd_x2 - 1.0}] $core_vdd_y1 [lindex $vdd_x 1] $core_vdd_y2
    core::via3 [lindex $vdd_x 0] $core_vdd_y1 [lindex $vdd_x 1] $core_vdd_y2

    # run vss up the right margin to the core's bottom rail
    # The rail crosses the vdd riser on metal3, clear of the trim lines that leave the core beside it.
    lassign [dict get $placed(core) vss] - - core_vss_y1 - core_vss_y2
    paint_rect metal4 [lindex $vss_x 0] 0 [lindex $vss_x 1] $core_vss_y2
    set bridge_x1 [expr {$core_right - 7.0}]
    paint_rect metal4 $bridge_x1 $core_vss_y1 $core_right $core_vss_y2
    core::via3 $bridge_x1 $core_vss_y1 $core_right $core_vss_y2
    paint_rect metal3 $bridge_x1 $core_vss_y1 [lindex $vss_x 1] $core_vss_y2
    core::via3 {*}[list [lindex $vss_x 0] $core_vss_y1 [lindex $vss_x 1] $core_vss_y2]

    # draw the substrate ring and strap it to vss at the bottom right
    set inner [expr {$ring_edge + 0.12 + 0.5}]
    tap_ring [expr {$ring_edge + 0.12}] [expr {$ring_edge + 0.12}] [expr {$width - $ring_edge - 0.12}] \
        [expr {$height - $ring_edge - 0.12}] 0.5
    macro::stack [lindex $vss_x 0] [expr {$ring_edge + 0.06}] [lindex $vss_x 1] [expr {$inner + 0.06}]

    # label the pins
    set index 0
    set pins [dict create]
    dict set pins in [label_port in [incr index] metal3 0 {*}[lrange $in_pin 0 0] 2.0 [lindex $in_pin 1]]
    dict set pins out [label_port out [incr index] metal3 [expr {$width - 2.0}] $out_y1 $width $out_y2]
    dict set pins bypass [label_port bypass [incr index] metal4 0 [lindex $bypass_pin 0] 2.0 [lindex $bypass_pin 1]]
    dict set pins iref [label_port iref [incr index] metal3 $iref_x1 0 $iref_x2 2.0]
    foreach name {trim3 trim2 trim1 trim0} {
        set y [dict get $track_of $name]
        dict set pins $name [label_port $name [incr index] metal2 [expr {$width - 2.0}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]]
    }
    dict set pins vdd [label_port vdd [incr index] metal4 [lindex $vdd_x 0] [expr {$height - 2.0}] [lindex $vdd_x 1] $height]
    dict set pins vss [label_port vss [incr index] metal4 [lindex $vss_x 0] 0 [lindex $vss_x 1] 2.0]
    return $pins
}
