# Trim code search

namespace eval trim {
    variable first_code 8
    variable last_code 15
}

# Refuse a part, which the caller tells from a failed measurement by the error code
proc trim::refuse {message} {
    return -code error -errorcode {TRIM REFUSED} $message
}

# Check the gain change between two codes against the nominal step
# A change that departs from the nominal one by more than half of it, in sign or size, points at a trim pin, a group or the array itself.
proc trim::check_step {from from_gain to to_gain nominal_step_db} {
    set expected [expr {($to - $from) * $nominal_step_db}]
    set change [expr {$to_gain - $from_gain}]
    if {abs($change - $expected) > 0.5 * abs($expected)} {
        refuse [format "trim step from code %d to code %d is %+.3f dB, expected %+.3f dB" \
            $from $to $change $expected]
    }
}

# Nearest measured code to the target, the lower code on a tie
proc trim::nearest {codes gains target_db} {
    set order [lsort -integer -indices $codes]
    set sorted_gains [lmap index $order {lindex $gains $index}]
    return [lindex $codes [lindex $order [measure::nearest_code $sorted_gains $target_db]]]
}

# Walk from code 8 until two measured codes bracket the target, then keep the nearer
# measure is a command prefix that takes a code and returns its gain in dB. Every new code is checked against the code measured before it, and the chosen code against its four one-bit neighbours.
proc trim::search {measure target_db nominal_step_db} {
    variable first_code
    variable last_code
    set codes {}
    set gains {}

    # first code and the estimate from it
    set code $first_code
    while {1} {
        set index [lsearch -exact $codes $code]
        if {$index < 0} {
            set gain [{*}$measure $code]
            measure::require_number $gain "gain at code $code"
            if {[llength $codes] > 0} {
                check_step [lindex $codes end] [lindex $gains end] $code $gain $nominal_step_db
            }
            lappend codes $code
            lappend gains $gain
            if {[llength $codes] == 1} {
                set code [expr {min($last_code, max(0, $first_code + round(($target_db - $gain) / $nominal_step_db)))}]
                continue
            }
        } else {
            set gain [lindex $gains $index]
        }

        # one code towards the target, until two codes bracket it or an end is reached
        set next [expr {$gain < $target_db ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > $last_code} {
            break
        }
        set index [lsearch -exact $codes $next]
        if {$index >= 0 && ([lindex $gains $index] - $target_db) * ($gain - $target_db) <= 0} {
            break
        }
        if {[llength $codes] > $last_code} {
            error "trim search did not converge after [llength $codes] codes"
        }
        set code $next
    }
    set chosen [nearest $codes $gains $target_db]
    set chosen_gain [lindex $gains [lsearch -exact $codes $chosen]]

    # refuse a part out of reach
    set reach [expr {$nominal_step_db / 2.0}]
    if {($chosen == $last_code && $chosen_gain < $target_db - $reach)
            || ($chosen == 0 && $chosen_gain > $target_db + $reach)} {
        refuse [format "part cannot reach %.1f dB: %.3f dB at code %d" $target_db $chosen_gain $chosen]
    }

    # one-bit neighbours of the chosen code, the widest group first
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set neighbour [expr {$chosen ^ (1 << $bit)}]
        set index [lsearch -exact $codes $neighbour]
        if {$index < 0} {
            set gain [{*}$measure $neighbour]
            measure::require_number $gain "gain at code $neighbour"
            lappend codes $neighbour
            lappend gains $gain
        } else {
            set gain [lindex $gains $index]
        }
        check_step $chosen $chosen_gain $neighbour $gain $nominal_step_db
    }
    return [dict create code $chosen codes $codes gains $gains]
}
