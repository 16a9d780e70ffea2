# scrim-preamp input device layout

namespace eval input {
    variable rows 4
    variable fingers 60
    variable width 24.0
    variable length 1.0
    variable pitch [expr {$length + 0.29}]
    variable half_width [expr {$width / 2.0}]
    variable row_pitch [expr {$width + 4.0}]
    variable outer_strap 2.0
    variable ends {top bottom}
    variable extra_contacts 2
    variable plane_gap 5.0
}

# Stack metal from m1 to m3 with via arrays between
proc input::stack {llx lly urx ury} {
    foreach layer {m1 m2 m3} {
        paint_rect $layer $llx $lly $urx $ury
    }
    set inset 0.1
    foreach via {via1 via2} {
        paint_rect $via [expr {$llx + $inset}] [expr {$lly + $inset}] \
            [expr {$urx - $inset}] [expr {$ury - $inset}]
    }
}

# Strap a row of gate contacts on m1, m2 and m3
# m1 is kept to bands over the contacts, because m1 wider than 3 um needs 0.28 um to the source and drain strips.
proc input::gate_strap {llx lly urx ury sides} {
    set inset 0.1
    set bands [dict create bottom [list $lly [expr {$lly + 1.0}]] top [list [expr {$ury - 1.0}] $ury]]
    foreach side $sides {
        lassign [dict get $bands $side] bottom top
        paint_rect m1 $llx $bottom $urx $top
        paint_rect via1 [expr {$llx + $inset}] [expr {$bottom + $inset}] \
            [expr {$urx - $inset}] [expr {$top - $inset}]
    }
    paint_rect m2 $llx $lly $urx $ury
    paint_rect m3 $llx $lly $urx $ury
    paint_rect via2 [expr {$llx + $inset}] [expr {$lly + $inset}] \
        [expr {$urx - $inset}] [expr {$ury - $inset}]
}

# Drop a via1 onto a vertical m1 strip
proc input::strip_via {x bottom top} {
    paint_rect m1 [expr {$x - 0.18}] [expr {$bottom - 0.05}] [expr {$x + 0.18}] [expr {$top + 0.05}]
    paint_rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
}

# Draw one row of fingers with its n-tap ring, centred at y
# The generator always draws at the origin and sets a fixed bounding box, so the row is moved into place and the box dropped.
# Returns the extents of the row's n-well and of its ring contacts, in um from the row's centre.
proc input::draw_row {y} {
    variable fingers
    variable width
    variable length
    variable pitch
    variable half_width
    variable row_pitch
    variable ends
    variable extra_contacts
    set device [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set device w $width
    dict set device l $length
    dict set device nf $fingers
    dict set device topc [expr {"top" in $ends}]
    dict set device botc [expr {"bottom" in $ends}]
    dict set device guard 1
    dict set device set_y_to_guard [expr {0.345 + 0.34 * $extra_contacts}]
    sky130::sky130_fd_pr__pfet_01v8_draw $device
    property FIXED_BBOX {}

    # add poly contacts beyond each generated one
    # One row of contacts leaves most of a finger end's resistance in the contact, so two more rows are added.
    # mcon goes on every other row only, because mcons on neighbouring rows would sit closer than 0.19 um.
    set span [expr {$fingers * $pitch / 2.0 + 5.0}]
    set search [expr {$half_width + 1.0}]
    set poly_half [expr {$length / 2.0}]
    set contact_half [expr {$poly_half - 0.08}]
    foreach end $ends {
        if {$end eq "top"} {
            set side 1
            box values -${span}um 0um ${span}um ${search}um
        } else {
            set side -1
            box values -${span}um -${search}um ${span}um 0um
        }
        select area polycont
        lassign [select bbox] -> pad_bottom -> pad_top
        select clear
        set pad [format %.3f [expr {($side > 0 ? $pad_top : $pad_bottom) * [cif scale out]}]]
        set reach [expr {$pad + $side * 0.34 * $extra_contacts}]
        set poly_end [expr {$reach + $side * 0.08}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [expr {($finger - ($fingers - 1) / 2.0) * $pitch}]
            paint_rect poly [expr {$x - $poly_half}] [expr {min($pad, $poly_end)}] \
                [expr {$x + $poly_half}] [expr {max($pad, $poly_end)}]
            paint_rect li [expr {$x - $poly_half}] [expr {min($pad, $reach)}] \
                [expr {$x + $poly_half}] [expr {max($pad, $reach)}]
            for {set contact 1} {$contact <= $extra_contacts} {incr contact} {
                set near [expr {$pad + $side * (0.34 * $contact - 0.17)}]
                set far [expr {$near + $side * 0.17}]
                set layers polycont
                if {$contact % 2 == 0} {
                    lappend layers mcon
                }
                foreach layer $layers {
                    paint_rect $layer [expr {$x - $contact_half}] [expr {min($near, $far)}] \
                        [expr {$x + $contact_half}] [expr {max($near, $far)}]
                }
            }
        }
    }

    set scale [cif scale out]
    set extents [dict create]
    set search [expr {$half_width + 2.0}]
    foreach {name layer} {well nwell ring nsubdiffcont} {
        box values -${span}um -${search}um ${span}um ${search}um
        select area $layer
        dict set extents $name [lmap value [select bbox] {format %.3f [expr {$value * $scale}]}]
        select clear
    }

    set reach [expr {$row_pitch / 2.0}]
    box values -${span}um -${reach}um ${span}um ${reach}um
    select area
    move n ${y}um
    select clear
    return $extents
}

# Tie a row's sources, drains and n-tap ring to its m2 straps
# Even strips are sources and odd strips drains, so both outer strips are sources.
# ring is the centre line of the ring's sides, ring_ends those of its bottom and top from the row's centre.
proc input::wire_row {y ring ring_ends right_source right_drain} {
    variable fingers
    variable pitch
    variable half_width
    set middle [expr {$fingers / 2}]
    set via_end [expr {$half_width - 0.3}]
    set strap_end [expr {$half_width - 0.15}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $middle) * $pitch}]
        if {$strip % 2 == 0} {
            strip_via $x [expr {$y - $via_end}] [expr {$y - 0.3}]
        } else {
            strip_via $x [expr {$y + 0.3}] [expr {$y + $via_end}]
        }
    }
    lassign $ring_ends ring_bottom ring_top
    foreach x [list -$ring $ring] {
        paint_rect mcon [expr {$x - 0.085}] [expr {$y + $ring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$y + $ring_top - 0.4}]
        paint_rect m1 [expr {$x - 0.18}] [expr {$y + $ring_bottom - 0.115}] [expr {$x + 0.18}] [expr {$y + $ring_top + 0.115}]
        strip_via $x [expr {$y - $via_end}] [expr {$y - 0.3}]
    }

    # strap the ring's top and bottom on m1 as well
    # Its local interconnect alone is about 6 kohm end to end, which left the well under the fingers fed from the
    # ring's sides only, and the well's noise reached the drains through the body effect.
    foreach end $ring_ends {
        set centre [expr {$y + $end}]
        paint_rect mcon [expr {-$ring + 0.4}] [expr {$centre - 0.085}] [expr {$ring - 0.4}] [expr {$centre + 0.085}]
        paint_rect m1 [expr {-$ring - 0.18}] [expr {$centre - 0.115}] [expr {$ring + 0.18}] [expr {$centre + 0.115}]
    }
    paint_rect m2 [expr {-$ring - 0.3}] [expr {$y - $strap_end}] $right_source [expr {$y - 0.15}]
    paint_rect m2 [expr {-$middle * $pitch}] [expr {$y + 0.15}] $right_drain [expr {$y + $strap_end}]
}

proc draw_scrim_input {} {
    set rows $input::rows
    set row_pitch $input::row_pitch
    set outer $input::outer_strap
    set half [expr {$input::fingers / 2 * $input::pitch}]
    set gate_edge [expr {$input::half_width + 0.205}]
    set strap_end [expr {$input::half_width - 0.15}]
    set via_end [expr {$input::half_width - 0.25}]

    # place the rows
    for {set row 0} {$row < $rows} {incr row} {
        set extents [input::draw_row [expr {($row + 1) * $row_pitch}]]
    }
    set first [expr {$row_pitch}]
    set last [expr {$rows * $row_pitch}]
    lassign [dict get $extents well] -> well_bottom well_x well_top
    set ring_x [expr {[lindex [dict get $extents ring] 2] - 0.085}]
    lassign [dict get $extents ring] -> ring_low -> ring_high
    set ring_ends [list [expr {$ring_low + 0.085}] [expr {$ring_high - 0.085}]]

    # outline
    set ring_inner_x [expr {$well_x + 0.4}]
    set ring_bottom [expr {$first - $gate_edge - $outer - 0.3}]
    set ring_top [expr {$last + $gate_edge + $outer + 0.3}]
    set ring_width 0.5
    set outer_bottom [expr {$ring_bottom - $ring_width}]
    set outer_top [expr {$ring_top + $ring_width}]
    set gate_left [expr {-$ring_inner_x - $ring_width - 0.5 - 4.0}]
    set source_left [expr {$ring_inner_x + $ring_width + 0.5}]
    set source_right [expr {$source_left + 4.0}]
    set drain_left [expr {$source_right + 0.5}]
    set drain_right [expr {$drain_left + 4.0}]
    set rail_bottom [expr {$outer_bottom - 3.0}]

    # join the row wells into one
    paint_rect nwell -$well_x [expr {$first + $well_bottom}] $well_x [expr {$last + $well_top}]

    # sources, drains and n-tap rings
    for {set row 0} {$row < $rows} {incr row} {
        input::wire_row [expr {($row + 1) * $row_pitch}] $ring_x $ring_ends $source_right $drain_right
    }

    # gate straps at both ends of every row
    set strap_x [expr {$half + 0.2}]
    # The outer straps carry m1 on their contact side only, so that the ring's m1 strap fits beside it.
    set straps [list [list [expr {$first - $gate_edge - $outer}] [expr {$first - $gate_edge}] top]]
    for {set row 1} {$row < $rows} {incr row} {
        set below [expr {$row * $row_pitch}]
        lappend straps [list [expr {$below + $gate_edge}] [expr {$below + $row_pitch - $gate_edge}] {bottom top}]
    }
    lappend straps [list [expr {$last + $gate_edge}] [expr {$last + $gate_edge + $outer}] bottom]
    foreach strap $straps {
        lassign $strap bottom top sides
        input::gate_strap -$strap_x $bottom $strap_x $top $sides
    }

    # gate plane on m3
    # One sheet over the whole array feeds every strap along its length, where spines of a few um left 0.2 ohm.
    set gate_bottom [lindex $straps 0 0]
    set gate_top [lindex $straps end 1]
    paint_rect m3 $gate_left $gate_bottom $strap_x $gate_top

    # source and drain buses
    set source_bottom [expr {$first - $strap_end}]
    paint_rect m3 $source_left $source_bottom $source_right $outer_top
    paint_rect m3 $drain_left [expr {$first + 0.15}] $drain_right [expr {$last + $strap_end}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row + 1) * $row_pitch}]
        paint_rect via2 [expr {$source_left + 0.1}] [expr {$y - $via_end}] \
            [expr {$source_right - 0.1}] [expr {$y - 0.25}]
        paint_rect via2 [expr {$drain_left + 0.1}] [expr {$y + 0.25}] \
            [expr {$drain_right - 0.1}] [expr {$y + $via_end}]
    }

    # p+ substrate ring
    set outer_x [expr {$ring_inner_x + $ring_width}]
    set ring_sides [list \
        [list -$outer_x $outer_bottom $outer_x $ring_bottom] \
        [list -$outer_x $ring_top $outer_x $outer_top] \
        [list -$outer_x $outer_bottom -$ring_inner_x $outer_top] \
        [list $ring_inner_x $outer_bottom $outer_x $outer_top]]
    foreach side $ring_sides {
        lassign $side llx lly urx ury
        paint_rect psubdiff $llx $lly $urx $ury
        paint_rect psubdiffcont [expr {$llx + 0.165}] [expr {$lly + 0.165}] \
            [expr {$urx - 0.165}] [expr {$ury - 0.165}]
        paint_rect li [expr {$llx + 0.085}] [expr {$lly + 0.085}] \
            [expr {$urx - 0.085}] [expr {$ury - 0.085}]
        paint_rect mcon [expr {$llx + 0.165}] [expr {$lly + 0.165}] \
            [expr {$urx - 0.165}] [expr {$ury - 0.165}]
        paint_rect m1 [expr {$llx + 0.1}] [expr {$lly + 0.1}] \
            [expr {$urx - 0.1}] [expr {$ury - 0.1}]
    }

    # vss rail under the ring
    set left $gate_left
    set right $drain_right
    paint_rect m1 $left $rail_bottom $right [expr {$ring_bottom - 0.1}]
    input::stack $left $rail_bottom $right $outer_bottom

    # source plane on m4 from the source bus to the left edge
    # The bypass capacitor's current leaves here, so the sheet spans the whole block rather than a strip of a few um.
    # Its bottom edge stays clear of the vss rail that the core draws on m4 over the block's own rail.
    set plane_bottom [expr {$rail_bottom + $input::plane_gap}]
    paint_rect m4 $left $plane_bottom $source_right $outer_top
    paint_rect via3 $source_left [expr {max($plane_bottom + 0.5, $source_bottom)}] $source_right $outer_top

    # move the lower left corner to the origin
    box values [expr {$left - 1}]um [expr {$rail_bottom - 1}]um [expr {$right + 1}]um [expr {$outer_top + 1}]um
    select area
    move e [expr {-$left}]um
    move s ${rail_bottom}um
    select clear

    # ports
    set ports [dict create \
        fold [list metal3 $drain_left [expr {$first + 0.15}] $drain_right [expr {$last + $strap_end}]] \
        in [list metal3 $gate_left $gate_bottom [expr {$gate_left + 4.0}] $gate_top] \
        source [list metal4 $left $plane_bottom [expr {$left + 4.0}] $outer_top] \
        vss [list metal3 $left $rail_bottom $right $outer_bottom]]
    set index 0
    foreach name {fold in source vss} {
        lassign [dict get $ports $name] layer llx lly urx ury
        set rect [list $layer {*}[lmap value [list [expr {$llx - $left}] [expr {$lly - $rail_bottom}] \
            [expr {$urx - $left}] [expr {$ury - $rail_bottom}]] {format %.3f $value}]]
        dict set ports $name $rect
        lassign $rect layer llx lly urx ury
        box values ${llx}um ${lly}um ${urx}um ${ury}um
        label $name c $layer
        port make [incr index]
    }
    return $ports
}
