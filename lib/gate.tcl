# Gate resistance of a drawn MOSFET

# Every proc raises an error on a missing or garbled input, as the measure namespace does.

namespace eval gate {
    variable gate_types {nmos pmos nmoslvt pmoslvt pmosmvt pmoshvt nnmos mvnmos mvpmos mvnnmos}
    variable contact_type polycont
    variable poly_types {poly polycont}
    variable bucket 2.0
    variable epsilon 1e-6
}

# Read the rectangles of a flat Magic layout
# scale is um per database unit, as `cif scale out` gives it in the session that saved the file.
proc gate::read_mag {path scale} {
    set lines [split [measure::read_text $path "layout file"] \n]
    measure::require_number $scale "layout scale"
    if {$scale <= 0} {
        error "layout scale must be positive: $scale"
    }
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set layers [dict create]
    set layer ""
    set ended 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer eq "end"} {
                set ended 1
                break
            }
        } elseif {[regexp {^rect\s+(.*)$} $line -> fields]} {
            set corners [regexp -all -inline {\S+} $fields]
            if {[llength $corners] != 4} {
                error "$path line $line_number: rect has [llength $corners] fields, expected 4"
            }
            foreach corner $corners {
                if {![regexp {^-?[0-9]+$} $corner]} {
                    error "$path line $line_number: not an integer: \"$corner\""
                }
            }
            lassign $corners x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$path line $line_number: empty rect"
            }
            if {$layer eq ""} {
                error "$path line $line_number: rect before any layer"
            }
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^use\s} $line]} {
            error "$path line $line_number: the layout holds a subcell, so flatten it first"
        }
    }
    if {!$ended} {
        error "$path ends before << end >>"
    }
    return $layers
}

# Rectangles of some layers
proc gate::rects_of {layers types} {
    set rects {}
    foreach type $types {
        if {[dict exists $layers $type]} {
            lappend rects {*}[dict get $layers $type]
        }
    }
    return $rects
}

# Bucket rectangles on a coarse grid
proc gate::index {rects} {
    variable bucket
    set buckets [dict create]
    set number 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $bucket))}]} {$i <= int(floor($x2 / $bucket))} {incr i} {
            for {set j [expr {int(floor($y1 / $bucket))}]} {$j <= int(floor($y2 / $bucket))} {incr j} {
                dict lappend buckets $i,$j $number
            }
        }
        incr number
    }
    return $buckets
}

# Rectangles of an index that may touch a rectangle
proc gate::candidates {buckets rect} {
    variable bucket
    lassign $rect x1 y1 x2 y2
    set found {}
    for {set i [expr {int(floor($x1 / $bucket))}]} {$i <= int(floor($x2 / $bucket))} {incr i} {
        for {set j [expr {int(floor($y1 / $bucket))}]} {$j <= int(floor($y2 / $bucket))} {incr j} {
            if {[dict exists $buckets $i,$j]} {
                lappend found {*}[dict get $buckets $i,$j]
            }
        }
    }
    return [lsort -integer -unique $found]
}

# Overlap or a shared edge of positive length
proc gate::touch {first second} {
    variable epsilon
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($across > $epsilon && $along > -$epsilon) || ($along > $epsilon && $across > -$epsilon)}]
}

# Number the connected groups of rectangles
proc gate::groups {rects} {
    set buckets [index $rects]
    set group [lrepeat [llength $rects] -1]
    set count 0
    for {set start 0} {$start < [llength $rects]} {incr start} {
        if {[lindex $group $start] >= 0} {
            continue
        }
        lset group $start $count
        set queue [list $start]
        while {[llength $queue] > 0} {
            set queue [lassign $queue current]
            set rect [lindex $rects $current]
            foreach other [candidates $buckets $rect] {
                if {[lindex $group $other] < 0 && [touch $rect [lindex $rects $other]]} {
                    lset group $other $count
                    lappend queue $other
                }
            }
        }
        incr count
    }
    return $group
}

# Gate regions, each checked to be one rectangle
proc gate::gate_regions {rects} {
    variable epsilon
    set group [groups $rects]
    set boxes [dict create]
    set areas [dict create]
    foreach rect $rects number $group {
        lassign $rect x1 y1 x2 y2
        if {[dict exists $boxes $number]} {
            lassign [dict get $boxes $number] bx1 by1 bx2 by2
            dict set boxes $number [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
                [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
        } else {
            dict set boxes $number $rect
        }
        set area [expr {[dict exists $areas $number] ? [dict get $areas $number] : 0.0}]
        dict set areas $number [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    set regions {}
    dict for {number box} $boxes {
        lassign $box x1 y1 x2 y2
        if {abs(($x2 - $x1) * ($y2 - $y1) - [dict get $areas $number]) > $epsilon} {
            error [format "gate region at (%.3f, %.3f) um is not a rectangle" $x1 $y1]
        }
        lappend regions $box
    }
    return [lsort -real -index 1 [lsort -real -index 0 $regions]]
}

# Poly rectangles against one side of a gate
proc gate::poly_at_side {buckets poly gate side} {
    variable epsilon
    lassign $gate x1 y1 x2 y2
    set found {}
    foreach number [candidates $buckets $gate] {
        lassign [lindex $poly $number] px1 py1 px2 py2
        set across [expr {min($x2, $px2) - max($x1, $px1)}]
        set along [expr {min($y2, $py2) - max($y1, $py1)}]
        switch $side {
            bottom {set hit [expr {abs($py2 - $y1) < $epsilon && $across > $epsilon}]}
            top {set hit [expr {abs($py1 - $y2) < $epsilon && $across > $epsilon}]}
            left {set hit [expr {abs($px2 - $x1) < $epsilon && $along > $epsilon}]}
            right {set hit [expr {abs($px1 - $x2) < $epsilon && $along > $epsilon}]}
        }
        if {$hit} {
            lappend found $number
        }
    }
    return $found
}

# Fingers of every gate, with the poly contacts that reach each end
# Each finger is a dict: x and y of its centre, width and length in um, and contacts, the contact count at its
# two ends (bottom and top, or left and right). An end counts every contact of the poly that it touches.
proc gate::fingers {layers} {
    variable gate_types
    variable poly_types
    variable contact_type
    set gates [rects_of $layers $gate_types]
    if {[llength $gates] == 0} {
        error "the layout holds no transistor gate"
    }
    set poly [rects_of $layers $poly_types]
    set contact_count [llength [rects_of $layers $contact_type]]
    set first_contact [expr {[llength $poly] - $contact_count}]

    # count the contacts of each poly net
    set poly_group [groups $poly]
    set contact_group [groups [lrange $poly $first_contact end]]
    set contacts [dict create]
    set counted [dict create]
    for {set offset 0} {$offset < $contact_count} {incr offset} {
        set number [lindex $contact_group $offset]
        if {![dict exists $counted $number]} {
            dict set counted $number 1
            dict incr contacts [lindex $poly_group [expr {$first_contact + $offset}]]
        }
    }

    set buckets [index $poly]
    set fingers {}
    foreach gate [gate_regions $gates] {
        lassign $gate x1 y1 x2 y2
        set sides {}
        set ends {}
        foreach side {bottom top left right} {
            set touching [poly_at_side $buckets $poly $gate $side]
            if {[llength $touching] > 0} {
                lappend sides $side
                lappend ends $touching
            }
        }
        if {$sides eq {bottom top}} {
            set width [expr {$y2 - $y1}]
            set length [expr {$x2 - $x1}]
        } elseif {$sides eq {left right}} {
            set width [expr {$x2 - $x1}]
            set length [expr {$y2 - $y1}]
        } else {
            error [format "gate at (%.3f, %.3f) um has poly on its %s, expected two opposite ends" \
                [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [join $sides " and "]]
        }
        set counts {}
        foreach touching $ends {
            set nets [lsort -integer -unique [lmap number $touching {lindex $poly_group $number}]]
            set count 0
            foreach net $nets {
                if {[dict exists $contacts $net]} {
                    incr count [dict get $contacts $net]
                }
            }
            lappend counts $count
        }
        lappend fingers [dict create x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
            width $width length $length contacts $counts]
    }
    return $fingers
}

# Ends of a finger that reach a contact
proc gate::contacted_ends {finger} {
    set ends 0
    foreach count [dict get $finger contacts] {
        if {$count > 0} {
            incr ends
        }
    }
    return $ends
}

# Key of a finger size
proc gate::size_key {width length} {
    return [format "%.3f/%.3f" $width $length]
}

# Low-frequency resistance of a distributed channel
proc gate::channel_ohms {finger_ohms ends} {
    measure::require_number $finger_ohms "finger resistance"
    switch -- $ends {
        2 {return [expr {$finger_ohms / 12.0}]}
        1 {return [expr {$finger_ohms / 3.0}]}
        default {error "a finger with $ends contacted ends has no gate resistance"}
    }
}

# Channel resistance that Magic's extraction already holds
# Magic places the gate terminal at the centre of the finger with half the channel to each end, so that a finger
# contacted at both ends holds a quarter of its resistance, and one contacted at one end holds half.
proc gate::lumped_ohms {finger_ohms ends} {
    measure::require_number $finger_ohms "finger resistance"
    switch -- $ends {
        2 {return [expr {$finger_ohms / 4.0}]}
        1 {return [expr {$finger_ohms / 2.0}]}
        default {error "a finger with $ends contacted ends has no gate resistance"}
    }
}

# Poly sheet resistance of Magic's default extraction style, in ohm
proc gate::magic_poly_sheet {path} {
    set text [measure::read_text $path "technology file"]
    if {![regexp -line -indices {^\s*extract\s*$} $text section]} {
        error "$path has no extract section"
    }
    set rest [string range $text [lindex $section 1] end]
    if {![regexp -line {^\s*resist\s+\(allpolynonres\)/active\s+(\S+)} $rest -> milliohms]} {
        error "$path gives no poly sheet resistance"
    }
    measure::require_number $milliohms "poly sheet resistance in $path"
    return [expr {$milliohms / 1000.0}]
}

# Element lines of one subcircuit, continuations joined
proc gate::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt"
                    && [string tolower [lindex $words 1]] eq [string tolower $name]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            return [dict create ports $ports lines $lines]
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "netlist holds no subcircuit $name"
}

# MOSFETs of the kit among element lines
# Each is a dict of its line number, its nodes (drain, gate, source, bulk), model, width and length in um.
proc gate::mosfets {lines} {
    set devices {}
    set number 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first in {x m}} {
            set position [lsearch -regexp $words =]
            set model [lindex $words [expr {$position < 0 ? "end" : $position - 1}]]
            if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
                set nodes [lrange $words 1 4]
                set sizes [dict create]
                foreach word [lrange $words $position end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set sizes [string tolower $key] $value
                    }
                }
                foreach key {w l} {
                    if {![dict exists $sizes $key]} {
                        error "device [lindex $words 0] has no $key"
                    }
                    measure::require_number [dict get $sizes $key] "$key of device [lindex $words 0]"
                }
                if {$position != 6} {
                    error "device [lindex $words 0] has [expr {$position - 2}] nodes, expected 4"
                }
                lappend devices [dict create line $number name [lindex $words 0] nodes $nodes model $model \
                    width [dict get $sizes w] length [dict get $sizes l]]
            }
        }
        incr number
    }
    return $devices
}

# Net of an extracted node
# The extraction names each piece of a net NET__PIECE.
proc gate::net_of {node} {
    set position [string first __ $node]
    return [expr {$position < 0 ? $node : [string range $node 0 [expr {$position - 1}]]}]
}

# Copy a subcircuit with each finger's distributed channel in series with its gate
# fingers come from the layout, finger_ohms maps a size key to the finger's channel resistance at the corner,
# and magic_sheet is the sheet resistance that the extraction used. The copy is named NAME_gate.
# Drain, source and bulk of every finger go straight to the named node of their net, so that the copy holds the
# resistance of the gate network alone. The well alone would otherwise add several ohm through the gate-bulk capacitance.
proc gate::add_channel {text name gate_port fingers finger_ohms magic_sheet} {
    set found [subckt_lines $text $name]
    set lines [dict get $found lines]
    set devices {}
    foreach device [mosfets $lines] {
        if {[net_of [lindex [dict get $device nodes] 1]] eq $gate_port} {
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "no MOSFET of $name has its gate on $gate_port"
    }

    # match sizes between the layout and the netlist
    set layout_ends [dict create]
    set layout_count [dict create]
    foreach finger $fingers {
        set key [size_key [dict get $finger width] [dict get $finger length]]
        dict incr layout_count $key
        dict lappend layout_ends $key [contacted_ends $finger]
    }
    set netlist_count [dict create]
    foreach device $devices {
        dict incr netlist_count [size_key [dict get $device width] [dict get $device length]]
    }
    dict for {key count} $netlist_count {
        set drawn [expr {[dict exists $layout_count $key] ? [dict get $layout_count $key] : 0}]
        if {$drawn != $count} {
            error "the netlist holds $count gate fingers of $key um, the layout $drawn"
        }
    }
    dict for {key count} $layout_count {
        if {![dict exists $netlist_count $key]} {
            error "the layout holds $count gate fingers of $key um, the netlist none"
        }
        set ends [lsort -unique [dict get $layout_ends $key]]
        if {[llength $ends] != 1} {
            error "fingers of $key um differ in their contacted ends ([join $ends {, }]), so the netlist's devices can't be told apart"
        }
        if {![dict exists $finger_ohms $key]} {
            error "no finger resistance for $key um"
        }
    }

    # insert the series resistors
    set added {}
    set number 0
    foreach device $devices {
        set width [dict get $device width]
        set length [dict get $device length]
        set key [size_key $width $length]
        set ends [lindex [dict get $layout_ends $key] 0]
        set corner [channel_ohms [dict get $finger_ohms $key] $ends]
        set lumped [lumped_ohms [expr {$magic_sheet * $width / $length}] $ends]
        set words [regexp -all -inline {\S+} [lindex $lines [dict get $device line]]]
        set node gate_channel_$number
        lappend added "Rchannel$number $node [lindex $words 2] [format %.6g [expr {$corner - $lumped}]]"
        lset words 2 $node
        foreach terminal {1 3 4} {
            lset words $terminal [net_of [lindex $words $terminal]]
        }
        lset lines [dict get $device line] [join $words " "]
        incr number
    }
    return [join [list ".subckt ${name}_gate [join [dict get $found ports] { }]" {*}$lines {*}$added ".ends ${name}_gate"] \n]
}

# One figure that ngspice printed as NAME = VALUE
proc gate::printed_value {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $values] == 0} {
        error "ngspice printed no $name"
    }
    if {[llength $values] > 2} {
        error "ngspice printed $name [expr {[llength $values] / 2}] times"
    }
    set value [string trimright [lindex $values 1] ,]
    measure::require_number $value $name
    return $value
}
