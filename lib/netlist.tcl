# Parallel fingers of an extracted netlist

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval netlist {
    variable summed {w ad as pd ps}
}

# Join continuation lines
proc netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Split a MOSFET instance into its name, nets, model and parameters, or return nothing for any other line
proc netlist::mosfet {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]
            || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter \"$word\" in: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key in: $line"
        }
    }
    foreach key {m mult} {
        if {[dict exists $parameters $key] && [spice::number [dict get $parameters $key]] != 1} {
            error "a copy made with $key shares one mismatch draw and cannot be merged: $line"
        }
    }
    return [dict create name [lindex $words 0] nets [lrange $words 1 4] model [lindex $words 5] parameters $parameters]
}

# Merge the MOSFETs of each subcircuit that share nets, model and length into one device
# Widths, junction areas and perimeters add and the finger counts add, so the merged device keeps the
# fingers' geometry and the mismatch of their total area.
proc netlist::merge_parallel {text} {
    variable summed
    set output {}
    set devices {}
    set order {}
    set inside 0
    set merged_count 0
    foreach line [logical_lines $text] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set inside 1
            set devices [dict create]
            set order {}
        } elseif {$first eq ".ends"} {
            foreach key $order {
                lappend output [device_line [dict get $devices $key]]
            }
            set inside 0
        } elseif {$inside} {
            set device [mosfet $line]
            if {$device ne ""} {
                set parameters [dict get $device parameters]
                set rest [dict remove $parameters {*}$summed nf]
                set key [list [dict get $device nets] [dict get $device model] [lsort -stride 2 $rest]]
                set fingers [expr {[dict exists $parameters nf] ? [spice::number [dict get $parameters nf]] : 1}]
                if {[dict exists $devices $key]} {
                    set known [dict get $devices $key]
                    foreach name $summed {
                        if {[dict exists $parameters $name]} {
                            dict set known sums $name [expr {[dict get $known sums $name] + [spice::number [dict get $parameters $name]]}]
                        }
                    }
                    dict incr known fingers [expr {int($fingers)}]
                    dict set devices $key $known
                    incr merged_count
                } else {
                    set sums [dict create]
                    foreach name $summed {
                        dict set sums $name [expr {[dict exists $parameters $name] ? [spice::number [dict get $parameters $name]] : 0.0}]
                    }
                    dict set device sums $sums
                    dict set device fingers [expr {int($fingers)}]
                    dict set devices $key $device
                    lappend order $key
                }
                continue
            }
        }
        lappend output $line
    }
    if {$inside} {
        error "the last subcircuit has no .ends"
    }
    return [list [join $output \n] $merged_count]
}

# Write one merged device
proc netlist::device_line {device} {
    set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
    dict for {name value} [dict get $device parameters] {
        if {$name ni {w ad as pd ps nf}} {
            lappend words $name=$value
        }
    }
    dict for {name value} [dict get $device sums] {
        lappend words $name=[format %.6g $value]
    }
    lappend words nf=[dict get $device fingers]
    return [join $words " "]
}

proc netlist::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh lib/netlist.tcl EXTRACTED.spice MERGED.spice"
        exit 1
    }
    lassign $arguments source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        lassign [merge_parallel $text] merged count
        set channel [open $target w]
        puts $channel "* parallel fingers merged by lib/netlist.tcl from $source"
        puts -nonewline $channel $merged
        close $channel
    } message]} {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
    puts "merged $count parallel fingers of $source into $target"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    netlist::main $argv
}
