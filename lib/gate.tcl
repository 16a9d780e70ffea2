# Gate resistance of a drawn MOSFET

# Every proc raises an error on a missing or garbled input, as the measure namespace does.

namespace eval gate {
    variable gate_types {nmos pmos nmoslvt pmoslvt pmosmvt pmoshvt nnmos mvnmos mvpmos mvnnmos}
    variable contact_type polycont
    variable cut_size 0.17
    variable cut_space 0.17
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
# Each finger is a dict: x and y of its centre, width and length in um, and contacts, the contact cuts at its
# two ends (bottom and top, or left and right). An end counts every cut of the poly that it touches.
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

    # count the contact cuts of each poly net
    # Magic reads an array of cuts back as one contact area, so each area is counted by the cuts that fit in it.
    set poly_group [groups $poly]
    set contact_group [groups [lrange $poly $first_contact end]]
    set areas [dict create]
    for {set offset 0} {$offset < $contact_count} {incr offset} {
        set number [lindex $contact_group $offset]
        lassign [lindex $poly [expr {$first_contact + $offset}]] x1 y1 x2 y2
        if {[dict exists $areas $number]} {
            lassign [dict get $areas $number] net bx1 by1 bx2 by2
            dict set areas $number [list $net [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
                [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
        } else {
            dict set areas $number [list [lindex $poly_group [expr {$first_contact + $offset}]] $x1 $y1 $x2 $y2]
        }
    }
    set contacts [dict create]
    dict for {number area} $areas {
        lassign $area net x1 y1 x2 y2
        dict incr contacts $net [cuts [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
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

# Contact cuts that fit in a contact area, at least one
proc gate::cuts {width height} {
    variable cut_size
    variable cut_space
    variable epsilon
    set pitch [expr {$cut_size + $cut_space}]
    set across [expr {max(1, int(floor(($width + $cut_space + $epsilon) / $pitch)))}]
    set along [expr {max(1, int(floor(($height + $cut_space + $epsilon) / $pitch)))}]
    return [expr {$across * $along}]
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

# Magic extraction style of a corner's resistor and capacitor ends
# The kit's Magic technology gives its wiring, contact and poly resistances at each end in variants of the ngspice style.
proc gate::extract_style {res cap} {
    set ends {typ "" high h low l}
    if {![dict exists $ends $res] || ![dict exists $ends $cap]} {
        error "no extraction style for res \"$res\" and cap \"$cap\", expected typ, high or low"
    }
    if {$res eq "typ" && $cap eq "typ"} {
        return "ngspice()"
    }
    if {$res eq "typ" || $cap eq "typ"} {
        error "no extraction style for res $res with cap $cap, since Magic has no variant with one end typical"
    }
    return "ngspice([dict get $ends $res]r[dict get $ends $cap]c)"
}

# Flat Magic layout with every gate region turned into the body of a poly resistor
# The extraction then ends at the poly on both sides of each finger, so that the channel can be added on its own.
proc gate::channel_layout {text} {
    variable gate_types
    set lines {}
    set bodies {}
    set marker -1
    set inside 0
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> layer]} {
            if {$layer eq "rmp"} {
                error "the layout already holds poly resistor bodies, which would merge with the channels"
            }
            if {$layer eq "end"} {
                set ended 1
            }
            set inside [expr {$layer in $gate_types}]
            if {$inside && $marker < 0} {
                set marker [llength $lines]
                lappend lines "<< rmp >>"
            }
            if {$inside} {
                continue
            }
        } elseif {$inside && [string trim $line] ne ""} {
            if {![regexp {^rect(\s+-?[0-9]+){4}\s*$} [string trim $line]]} {
                error "unexpected line in a gate layer: \"$line\""
            }
            lappend bodies [string trim $line]
            continue
        }
        lappend lines $line
    }
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "not a Magic layout"
    }
    if {!$ended} {
        error "the layout ends before << end >>"
    }
    if {[llength $bodies] == 0} {
        error "the layout holds no transistor gate"
    }
    return [join [linsert $lines [expr {$marker + 1}] {*}$bodies] \n]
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
                set sizes [instance_sizes $words $position device]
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

# The name=value sizes of an instance line from word first on, in lower case, with w and l required as numbers
proc gate::instance_sizes {words first what} {
    set sizes [dict create]
    foreach word [lrange $words $first end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set sizes [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            error "$what [lindex $words 0] has no $key"
        }
        measure::require_number [dict get $sizes $key] "$key of $what [lindex $words 0]"
    }
    return $sizes
}

# Net of an extracted node
# signoff's extraction names each piece of a net NET__PIECE.
proc gate::net_of {node} {
    set position [string first __ $node]
    return [expr {$position < 0 ? $node : [string range $node 0 [expr {$position - 1}]]}]
}

# Net of a node in Magic's own resistance extraction, which names the pieces NET.nN and NET.tN
proc gate::magic_net_of {node} {
    regexp {^(.*?)(\.[nt][0-9]+)?$} $node -> net
    return $net
}

# Count of each finger size, from a list of width and length pairs
proc gate::census {sizes} {
    set counts [dict create]
    foreach size $sizes {
        dict incr counts [size_key {*}$size]
    }
    return $counts
}

# Compare two finger counts by size
proc gate::same_census {first first_name second second_name} {
    foreach key [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set one [expr {[dict exists $first $key] ? [dict get $first $key] : 0}]
        set other [expr {[dict exists $second $key] ? [dict get $second $key] : 0}]
        if {$one != $other} {
            error "$first_name holds $one gate fingers of $key um, $second_name $other"
        }
    }
}

# MOSFETs of a subcircuit whose gate is on a port
proc gate::gate_devices {text name gate_port} {
    set devices {}
    foreach device [mosfets [dict get [subckt_lines $text $name] lines]] {
        if {[net_of [lindex [dict get $device nodes] 1]] eq $gate_port} {
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "no MOSFET of $name has its gate on $gate_port"
    }
    return $devices
}

# Resistors and channel bodies of one net in Magic's resistance extraction
# Returns a dict: resistors, each a list of name, two nodes and ohms, and channels, each a dict of the body's
# two nodes and the finger's width and length in um. The body's length is the finger's width.
proc gate::net_elements {text name port} {
    set found [subckt_lines $text $name]
    if {$port ni [dict get $found ports]} {
        error "subcircuit $name has no port $port"
    }
    set resistors {}
    set channels {}
    set elsewhere [dict create]
    foreach line [dict get $found lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] in {r c x m}} {
            foreach node [lrange $words 1 2] {
                dict incr elsewhere [magic_net_of $node]
            }
        }
    }
    foreach line [dict get $found lines] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        if {$first eq "r"} {
            lappend resistors {*}[port_resistor $words $line $port]
        } elseif {$first eq "x" && [lsearch -glob $words sky130_fd_pr__res_generic_po*] == 3} {
            set sizes [instance_sizes $words 4 "channel body"]
            # An end on a net of its own is a finger end without a contact, and is left open.
            lassign $words element a b
            set nodes {}
            foreach node [list $a $b] {
                set net [magic_net_of $node]
                if {$net eq $port} {
                    lappend nodes $node
                } elseif {[dict get $elsewhere $net] == 1} {
                    lappend nodes ""
                } else {
                    error "channel body $element joins $port to net $net"
                }
            }
            if {[lsearch -all -exact $nodes ""] eq {0 1}} {
                error "channel body $element reaches $port at neither end"
            }
            lappend channels [dict create name $element nodes $nodes \
                width [dict get $sizes l] length [dict get $sizes w]]
        } elseif {$first in {x m} && [llength [mosfets [list $line]]] > 0} {
            error "device [lindex $words 0] is still a transistor, so the gates were not all turned into channel bodies"
        }
    }
    if {[llength $channels] == 0} {
        error "the extraction holds no channel body on $port"
    }
    return [dict create resistors $resistors channels $channels]
}

# A resistor line of the port's net as a list of one element, name and nodes and ohms, or an empty list
# A resistor from the port to another net means the extraction did not keep the net apart.
proc gate::port_resistor {words line port} {
    if {[llength $words] < 4} {
        error "resistor line with [llength $words] fields: \"$line\""
    }
    lassign $words element a b ohms
    set on [lmap node [list $a $b] {expr {[magic_net_of $node] eq $port}}]
    if {$on eq {0 1} || $on eq {1 0}} {
        error "resistor $element joins $port to another net"
    }
    if {$on eq {1 1}} {
        measure::require_number $ohms "resistance of $element"
        return [list [list $element $a $b $ohms]]
    }
    return {}
}

# Source network and transistors of the gate's fingers in Magic's resistance extraction of one net
# Returns a dict: resistors of the source net as in net_elements, and devices, each a dict of the finger's width
# and length in um and its source and bulk nodes. The bulk must lie on the source net, as a well tied to it does.
proc gate::source_elements {text name port gate_port} {
    set found [subckt_lines $text $name]
    if {$port ni [dict get $found ports]} {
        error "subcircuit $name has no port $port"
    }
    set resistors {}
    foreach line [dict get $found lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "r"} {
            continue
        }
        lappend resistors {*}[port_resistor $words $line $port]
    }
    set devices {}
    foreach device [mosfets [dict get $found lines]] {
        lassign [dict get $device nodes] drain gate source bulk
        if {[magic_net_of $gate] ne $gate_port} {
            continue
        }
        set ends [lmap node [list $drain $source] {expr {[magic_net_of $node] eq $port}}]
        switch -- $ends {
            {1 0} {set terminal $drain}
            {0 1} {set terminal $source}
            default {error "device [dict get $device name] has [expr {[lindex $ends 0] + [lindex $ends 1]}] ends on $port, expected 1"}
        }
        if {[magic_net_of $bulk] ne $port} {
            error "device [dict get $device name] has its bulk on [magic_net_of $bulk], off $port"
        }
        lappend devices [dict create width [dict get $device width] length [dict get $device length] \
            source $terminal bulk $bulk]
    }
    if {[llength $devices] == 0} {
        error "no MOSFET of $name has its gate on $gate_port"
    }
    return [dict create resistors $resistors devices $devices]
}

# Deck that gives the source network's resistance in series with the input, printed as minus weighted_drop
# Each finger draws (gm + gmbs + gds) / G from its source node and gives gmbs / G back at its bulk node, where G is
# the fingers' total gm, and the port is held at 0 V. The weighted sum of the node voltages is then the power that
# the network dissipates, which is the series resistance whose noise equals the network's at the fingers' drains.
# values maps a size key to a dict that holds the finger's gm, gmbs and gds.
proc gate::injection_deck {elements values port} {
    set total 0.0
    set weights {}
    foreach device [dict get $elements devices] {
        set key [size_key [dict get $device width] [dict get $device length]]
        if {![dict exists $values $key]} {
            error "no operating point for fingers of $key um"
        }
        set point [dict get $values $key]
        foreach part {gm gmbs gds} {
            if {![dict exists $point $part]} {
                error "no $part for fingers of $key um"
            }
            measure::require_number [dict get $point $part] "$part of $key um"
        }
        if {[dict get $point gm] <= 0} {
            error "gm of $key um is [dict get $point gm]"
        }
        set total [expr {$total + [dict get $point gm]}]
        lappend weights [list [dict get $device source] [expr {[dict get $point gm] + [dict get $point gmbs] + [dict get $point gds]}]] \
            [list [dict get $device bulk] [expr {-[dict get $point gmbs]}]]
    }
    set lines [list "* scrim-preamp source network" "vport $port 0 dc 0"]
    foreach resistor [dict get $elements resistors] {
        lassign $resistor element a b ohms
        if {$ohms <= 0} {
            error "resistor $element of the extraction is $ohms ohm"
        }
        lappend lines "$element $a $b $ohms"
    }
    set terms {}
    set number 0
    foreach weight $weights {
        lassign $weight node current
        set share [format %.8g [expr {$current / $total}]]
        lappend lines "iinject$number $node 0 dc $share"
        lappend terms "$share*v($node)"
        incr number
    }
    lappend lines ".control" "set num_threads=1" "op" "let weighted_drop = 0"
    for {set first 0} {$first < [llength $terms]} {incr first 40} {
        lappend lines "let weighted_drop = weighted_drop + [join [lrange $terms $first [expr {$first + 39}]] { + }]"
    }
    lappend lines "print weighted_drop" ".endc" ".end"
    return $lines
}

# Gate network with every finger's channel as a distributed line
# Each channel body becomes slices equal segments of the finger's resistance at the corner, with a slice of the
# finger's gate capacitance to channel_node at the middle of each segment. Midpoint slices overstate the real part of
# a line fed at both ends by 2/slices^2. finger_ohms and finger_farads map a size key to the finger's channel
# resistance and gate capacitance.
proc gate::network {elements finger_ohms finger_farads slices name port channel_node} {
    if {![string is integer -strict $slices] || $slices < 1} {
        error "slices must be a positive integer: $slices"
    }
    set lines [list ".subckt $name $port $channel_node"]
    foreach resistor [dict get $elements resistors] {
        lassign $resistor element a b ohms
        if {$ohms <= 0} {
            error "resistor $element of the extraction is $ohms ohm"
        }
        lappend lines "$element $a $b $ohms"
    }
    set number 0
    foreach channel [dict get $elements channels] {
        set key [size_key [dict get $channel width] [dict get $channel length]]
        set values {}
        foreach {map what} [list $finger_ohms "finger resistance" $finger_farads "finger capacitance"] {
            if {![dict exists $map $key]} {
                error "no $what for $key um"
            }
            set value [dict get $map $key]
            measure::require_number $value "$what of $key um"
            if {$value <= 0} {
                error "$what of $key um is $value"
            }
            lappend values $value
        }
        lassign $values ohms farads
        set segment [expr {$ohms / $slices}]
        lassign [dict get $channel nodes] from to
        foreach end {from to} {
            if {[set $end] eq ""} {
                set $end channel_${number}_$end
            }
        }
        set previous $from
        for {set slice 0} {$slice < $slices} {incr slice} {
            set node channel_${number}_$slice
            set step [expr {$slice == 0 ? $segment / 2.0 : $segment}]
            lappend lines [format "Rchannel_%d_%d %s %s %.6g" $number $slice $previous $node $step] \
                [format "Cchannel_%d_%d %s %s %.6g" $number $slice $node $channel_node [expr {$farads / $slices}]]
            set previous $node
        }
        lappend lines [format "Rchannel_%d_%d %s %s %.6g" $number $slices $previous $to [expr {$segment / 2.0}]]
        incr number
    }
    lappend lines ".ends $name"
    return [join $lines \n]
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
