# Unit counts of the load array

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval units {
    variable groups {3 2 1 0}
}

# Count of one device line of the load cell, from its m= multiplier
proc units::instance_count {text instance path} {
    set found [regexp -all -inline -line -nocase "^$instance\\s.*\\sm=(\\S+)" $text]
    if {[llength $found] != 2} {
        error "$path: no single device $instance with an m= count"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count] || $count < 1} {
        error "$path: $instance has no positive whole count: \"$count\""
    }
    return $count
}

# Fixed fed-back units, fixed output units and the switched groups 3 to 0
# The fed-back and output groups of each bit must hold the same count, because the code moves its units from one side to the other.
proc units::counts {path} {
    variable groups
    set text [measure::read_text $path "load cell"]
    set feedback [instance_count $text xfeedback $path]
    set output [instance_count $text xoutput $path]
    set weights {}
    foreach bit $groups {
        set count [instance_count $text xfb$bit $path]
        set output_count [instance_count $text xog$bit $path]
        if {$count != $output_count} {
            error "$path: group $bit holds $count fed-back and $output_count output units"
        }
        lappend weights $count
    }
    return [dict create feedback $feedback output $output weights $weights]
}

# Ratio k of enabled output units to enabled fed-back units at a code
proc units::ratio {counts code} {
    variable groups
    if {![string is digit -strict $code] || $code > 15} {
        error "trim code must be 0 to 15: \"$code\""
    }
    set output [dict get $counts output]
    set feedback [dict get $counts feedback]
    foreach bit $groups weight [dict get $counts weights] {
        if {($code >> $bit) & 1} {
            set output [expr {$output + $weight}]
        } else {
            set feedback [expr {$feedback + $weight}]
        }
    }
    return [expr {double($output) / $feedback}]
}
