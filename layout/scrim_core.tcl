# scrim-preamp core layout

set layout_scripts [file dirname [file normalize [info script]]]
set layout_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set layout_dir $env(LAYOUT_DIR)
}
set blocks {input fold load trim core bias cascode_bias servo preamp}
if {[info exists env(LAYOUT_BLOCKS)]} {
    set blocks $env(LAYOUT_BLOCKS)
}

# Paint a layer over a rectangle given in um
proc paint_rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3fum $value}]
    paint $layer
}

# Draw a kit device into a cell of its own, then go back to the parent cell
# The generators always draw at the cell origin, so every device is placed as a subcell.
proc device_cell {cell device params parent} {
    file delete $cell.mag
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    save $cell
    load $parent
}

# Place a cell with its origin at x y
proc place_cell {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Label a port on a rectangle and return its entry for the level above
proc label_port {name index layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]]
}

# Start a fresh cell, so that an old .mag in the folder is never drawn over
proc start_cell {name} {
    file delete $name.mag
    load $name -silent
    select top cell
    erase *
}

# Bounding box of the cell being edited, in um
proc cell_box {} {
    select top cell
    set corners [box values]
    box values 0 0 1um 1um
    set unit [expr {double([lindex [box values] 2])}]
    return [lmap value $corners {expr {$value / $unit}}]
}

# Save the cell being edited as .mag
# Magic names a cell after the path that it is saved under, so cells are saved from inside the layout folder.
proc write_cell {name} {
    global layout_dir
    select top cell
    save $name
    puts "wrote $name.mag in $layout_dir"
}

# Stack vias between two metals, metal1 to metal3 unless told, centred at x y
proc via_pillar {x y {bottom metal1} {top metal3}} {
    set layers {metal2 0.185}
    if {$bottom eq "metal1"} {
        lappend layers metal1 0.16 via1 0.13
    }
    if {$top eq "metal3"} {
        lappend layers via2 0.14 metal3 0.3
    }
    foreach {layer half} $layers {
        paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Paint metal1 to metal3 over a rectangle, with vias 0.1 um inside it
proc metal_stack {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3} {
        paint_rect $layer $x1 $y1 $x2 $y2
    }
    foreach via {via1 via2} {
        paint_rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Paint a p+ tap ring whose contact strips run width um wide inside x1 y1 x2 y2, with metal1 over them
proc tap_ring {x1 y1 x2 y2 width} {
    foreach strip [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $strip left bottom right top
        paint_rect psd [expr {$left - 0.12}] [expr {$bottom - 0.12}] [expr {$right + 0.12}] [expr {$top + 0.12}]
        paint_rect psc $left $bottom $right $top
        paint_rect locali [expr {$left - 0.08}] [expr {$bottom - 0.08}] [expr {$right + 0.08}] [expr {$top + 0.08}]
        paint_rect mcon $left $bottom $right $top
        paint_rect metal1 [expr {$left - 0.06}] [expr {$bottom - 0.06}] [expr {$right + 0.06}] [expr {$top + 0.06}]
    }
}

namespace eval core {
    variable channel_pitch 1.2
}

# Join metal3 and metal4 over a rectangle
# Magic's via3 carries both metals and places its own cuts inside the rectangle.
proc core::via3 {x1 y1 x2 y2} {
    paint_rect via3 $x1 $y1 $x2 $y2
}

# Place a block with its origin at x y and return its ports moved there
proc core::place {cell x y} {
    global ports
    place_cell $cell $x $y
    set moved {}
    dict for {name shape} $ports($cell) {
        lassign $shape layer x1 y1 x2 y2
        dict set moved $name [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

# Corner of a port: x1, y1, x2 or y2
proc core::edge {ports name which} {
    return [lindex [dict get $ports $name] [lsearch {- x1 y1 x2 y2} $which]]
}

# Place the four blocks and wire them
# Runs between blocks are metal3 across and metal4 up and down.
# No metal5 is drawn, because Magic then drops the high-poly resistor marker (RPM) from the whole GDS.
proc draw_scrim_core {} {
    global ports boxes
    variable core::channel_pitch

    # input at the lower left, fold to its right
    lassign $boxes(scrim_input) input_x1 input_y1
    set input [core::place scrim_input [expr {-$input_x1}] [expr {-$input_y1}]]
    set fold [core::place scrim_fold [expr {[core::edge $input fold x2] + 5.0}] 0]

    # load above the fold, its mirror port over the fold's
    set load_x [expr {[core::edge $fold mirror x1] - [core::edge $ports(scrim_load) mirror x1]}]
    set load_y [expr {[core::edge $fold mirror y2] + 4.0}]
    set load [core::place scrim_load $load_x $load_y]

    # trim switches right of the load, a channel between, their ports below the load's
    set channel_x [expr {[lindex $boxes(scrim_load) 2] + $load_x}]
    set trim_x [expr {$channel_x + 12 * $channel_pitch}]
    set trim_y [expr {$load_y + 7.0}]
    set trim [core::place scrim_trim $trim_x $trim_y]
    set right [expr {$trim_x + [lindex $boxes(scrim_trim) 2] + 2.0}]

    # fold net from input to fold
    paint_rect metal3 [core::edge $input fold x1] [core::edge $fold fold y1] \
        [core::edge $fold fold x2] [expr {min([core::edge $input fold y2], [core::edge $fold fold y2])}]

    # mirror between fold and load, out to the left edge and along the gap to the channel
    set mirror_x1 [core::edge $fold mirror x1]
    set mirror_x2 [core::edge $fold mirror x2]
    paint_rect metal3 $mirror_x1 [core::edge $fold mirror y1] $mirror_x2 [core::edge $load mirror y2]
    set gap_y1 [expr {[core::edge $fold mirror y2] + 1.0}]
    set gap_y2 [expr {$gap_y1 + 1.0}]
    paint_rect metal3 0 $gap_y1 [expr {$channel_x + $channel_pitch + 0.25}] $gap_y2

    # channel, one column each from the load's right edge to the trim's left edge
    set column $channel_x
    foreach name {mirror hold fb3 fb2 fb1 fb0 og3 og2 og1 og0} {
        set column [expr {$column + $channel_pitch}]
        if {$name eq "mirror"} {
            set from_y1 $gap_y1
            set from_y2 $gap_y2
        } else {
            set from_y1 [core::edge $load $name y1]
            set from_y2 [core::edge $load $name y2]
            paint_rect metal3 [core::edge $load $name x1] $from_y1 [expr {$column + 0.25}] $from_y2
        }
        set to_y1 [core::edge $trim $name y1]
        set to_y2 [core::edge $trim $name y2]
        paint_rect metal3 [expr {$column - 0.25}] $to_y1 [expr {$trim_x + 0.5}] $to_y2
        core::via3 [expr {$column - 0.25}] $from_y1 [expr {$column + 0.25}] $from_y2
        core::via3 [expr {$column - 0.25}] $to_y1 [expr {$column + 0.25}] $to_y2
        paint_rect metal4 [expr {$column - 0.25}] $to_y1 [expr {$column + 0.25}] $from_y2
    }

    # out to the right edge under the trim switches
    paint_rect metal3 [core::edge $load out x1] [core::edge $load out y1] $right [core::edge $load out y2]

    # trim bits down to the bottom edge, the last steps on metal3 under the vss rail
    foreach name {trim3 trim2 trim1 trim0} {
        set x1 [core::edge $trim $name x1]
        set x2 [core::edge $trim $name x2]
        core::via3 $x1 [core::edge $trim $name y1] $x2 [core::edge $trim $name y2]
        paint_rect metal4 $x1 6.0 $x2 [core::edge $trim $name y2]
        core::via3 $x1 6.0 $x2 6.6
        paint_rect metal3 $x1 0 $x2 6.6
    }

    # xgate and unitref down over the fold to the bottom edge
    foreach name {xgate unitref} {
        set x1 [core::edge $load $name x1]
        set x2 [core::edge $load $name x2]
        core::via3 $x1 [core::edge $load $name y1] $x2 [core::edge $load $name y2]
        paint_rect metal4 $x1 0 $x2 [core::edge $load $name y2]
    }
    set xgate_x1 [core::edge $load xgate x1]
    set xgate_x2 [core::edge $load xgate x2]
    set unitref_x1 [core::edge $load unitref x1]
    set unitref_x2 [core::edge $load unitref x2]

    # mirror down from the gap right of the fold's vss pad, the last steps on metal3 under the vss rail
    # The pad is vss on metal3 all along the resistor array, so a drop over it could not change layers.
    set drop_x1 [expr {[core::edge $fold vss x2] + 3.0}]
    set drop_x2 [expr {$drop_x1 + 1.0}]
    core::via3 $drop_x1 $gap_y1 $drop_x2 $gap_y2
    paint_rect metal4 $drop_x1 6.0 $drop_x2 $gap_y2
    core::via3 $drop_x1 6.0 $drop_x2 6.6
    paint_rect metal3 $drop_x1 0 $drop_x2 6.6

    # bypass on the input's own source plane, which reaches the left edge on metal4
    set bypass [lrange [dict get $input source] 1 end]

    # vss rail in two metal4 pieces either side of xgate and unitref, joined by the fold's own vss strap
    set rail 4.0
    set left_x2 [expr {$xgate_x1 - 1.0}]
    set right_x1 [expr {$unitref_x2 + 1.0}]
    paint_rect metal4 [core::edge $input vss x1] 0 $left_x2 $rail
    paint_rect metal4 $right_x1 0 $right $rail
    core::via3 [expr {[core::edge $input vss x1] + 2.0}] [core::edge $input vss y1] \
        [expr {[core::edge $input vss x2] - 2.0}] [core::edge $input vss y2]
    core::via3 [expr {[core::edge $fold vss x1] + 1.0}] [core::edge $fold vss y1] $left_x2 [core::edge $fold vss y2]
    core::via3 $right_x1 [core::edge $fold vss y1] [expr {[core::edge $fold vss x2] - 1.0}] [core::edge $fold vss y2]
    # The trim drop's metal4 runs 0.1 um past its via, because Magic flags a metal4 edge flush with the via there (met4.3).
    foreach block [list $load $trim] overhang {0 0.1} {
        set x1 [core::edge $block vss x1]
        set x2 [core::edge $block vss x2]
        core::via3 $x1 [core::edge $block vss y1] $x2 [core::edge $block vss y2]
        paint_rect metal4 $x1 0 $x2 [expr {[core::edge $block vss y2] + $overhang}]
    }

    # vdd rail along the top, down to the trim switches
    paint_rect metal3 [core::edge $load vdd x1] [core::edge $load vdd y1] $right [core::edge $load vdd y2]
    set vdd_x1 [expr {[core::edge $trim vdd x2] - 3.0}]
    set vdd_x2 [core::edge $trim vdd x2]
    core::via3 $vdd_x1 [core::edge $trim vdd y1] $vdd_x2 [core::edge $trim vdd y2]
    core::via3 $vdd_x1 [core::edge $load vdd y1] $vdd_x2 [core::edge $load vdd y2]
    paint_rect metal4 $vdd_x1 [core::edge $trim vdd y1] $vdd_x2 [core::edge $load vdd y2]

    # ring the trim switches with their own tap, tied to their vss rail
    # The inverters switch at the trim pins' edges, so their substrate current is taken before it reaches the load.
    lassign $boxes(scrim_trim) - - trim_width trim_height
    tap_ring [expr {$trim_x - 1.5}] [expr {$trim_y - 1.5}] [expr {$trim_x + $trim_width + 1.5}] \
        [expr {$trim_y + $trim_height + 1.5}] 0.5
    paint_rect metal1 [expr {$trim_x + $trim_width - 6.0}] [expr {$trim_y - 1.06}] [expr {$trim_x + $trim_width - 1.0}] [expr {$trim_y + 0.5}]

    # core ports
    set core_ports [dict create]
    set index 0
    foreach {name layer x1 y1 x2 y2} [list \
        in metal3 {*}[lrange [dict get $input in] 1 end] \
        out metal3 [expr {$right - 2.0}] [core::edge $load out y1] $right [core::edge $load out y2] \
        bypass metal4 {*}$bypass \
        vdd metal3 {*}[lrange [dict get $load vdd] 1 end] \
        vss metal4 [core::edge $input vss x1] 0 $left_x2 $rail \
        casc metal3 {*}[lrange [dict get $fold casc] 1 end] \
        sinkg metal3 {*}[lrange [dict get $fold sinkg] 1 end] \
        xgate metal4 $xgate_x1 0 $xgate_x2 2.0 \
        mirror metal3 $drop_x1 0 $drop_x2 2.0] {
        dict set core_ports $name [label_port $name [incr index] $layer $x1 $y1 $x2 $y2]
    }
    foreach name {trim3 trim2 trim1 trim0} {
        dict set core_ports $name [label_port $name [incr index] metal3 [core::edge $trim $name x1] 0 [core::edge $trim $name x2] 2.0]
    }
    foreach {name layer x1 y1 x2 y2} [list \
        unitref metal4 $unitref_x1 0 $unitref_x2 2.0 \
        rfold metal3 {*}[lrange [dict get $fold rfold] 1 end] \
        refg metal3 {*}[lrange [dict get $fold refg] 1 end]] {
        dict set core_ports $name [label_port $name [incr index] $layer $x1 $y1 $x2 $y2]
    }
    return $core_ports
}

# Write the GDS of one drawn cell from a fresh Magic run
# A cell drawn or written earlier in the same run loses the high-poly resistor marker (RPM) of its subcells in the GDS, so each GDS is written apart.
if {[info exists env(LAYOUT_GDS)]} {
    if {[catch {
        cd $layout_dir
        load $env(LAYOUT_GDS) -silent
        gds write $env(LAYOUT_GDS).gds
        puts "wrote $env(LAYOUT_GDS).gds in $layout_dir"

        # write the macro's abstract, every metal but the pins hidden under obstructions
        if {$env(LAYOUT_GDS) eq "scrim_preamp"} {
            lef write scrim_preamp.lef -hide
            puts "wrote scrim_preamp.lef in $layout_dir"
        }
    } message]} {
        puts stderr "gds failed: $message"
        exit 1
    }
    quit -noprompt
}

if {[catch {
    file mkdir $layout_dir
    cd $layout_dir
    foreach block {input fold load trim core bias cascode_bias servo preamp} {
        if {$block ni $blocks} {
            continue
        }
        puts "drawing scrim_$block"
        if {$block ne "core"} {
            source [file join $layout_scripts scrim_$block.tcl]
        }
        start_cell scrim_$block
        set ports(scrim_$block) [draw_scrim_$block]
        write_cell scrim_$block
        set boxes(scrim_$block) [cell_box]
        puts "scrim_$block box $boxes(scrim_$block) um"
        puts "scrim_$block ports $ports(scrim_$block)"
    }
} message]} {
    puts stderr "layout failed: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
