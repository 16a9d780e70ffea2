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

# Gain of a code, measured once and recorded in the part
# A code given as against is checked against the new one, whether or not the new one was measured before.
proc trim::gain {measure part_name code against nominal_step_db} {
    upvar 1 $part_name part
    set index [lsearch -exact [dict get $part codes] $code]
    if {$index >= 0} {
        set gain [lindex [dict get $part gains] $index]
    } else {
        set gain [{*}$measure $code]
        measure::require_number $gain "gain at code $code"
        dict lappend part codes $code
        dict lappend part gains $gain
    }
    if {$against ne ""} {
        set reference [lindex [dict get $part gains] [lsearch -exact [dict get $part codes] $against]]
        check_step $against $reference $code $gain $nominal_step_db
    }
    return $gain
}

# Nearest measured code to the target, the lower code on a tie
proc trim::nearest {codes gains target_db} {
    set order [lsort -integer -indices $codes]
    set sorted_gains [lmap index $order {lindex $gains $index}]
    return [lindex $codes [lindex $order [measure::nearest_code $sorted_gains $target_db]]]
}

# Walk from code 8 until two measured codes bracket the target, then keep the nearer
# measure is a command prefix that takes a code and returns its gain in dB. Every new code is checked against the
# code measured before it, and the chosen code against its four one-bit neighbours. A refused part comes back with
# its status, reason, codes and gains, and a measurement that gives no gain raises an error.
proc trim::search {measure target_db nominal_step_db} {
    variable first_code
    variable last_code
    set part [dict create status trimmed reason "" code "" codes {} gains {}]
    try {
        # first code and the estimate from it
        set gain [gain $measure part $first_code "" $nominal_step_db]
        set code [expr {min($last_code, max(0, $first_code + round(($target_db - $gain) / $nominal_step_db)))}]
        set gain [gain $measure part $code [lindex [dict get $part codes] end] $nominal_step_db]

        # one code towards the target, until two codes bracket it or an end is reached
        while {1} {
            set next [expr {$gain < $target_db ? $code + 1 : $code - 1}]
            if {$next < 0 || $next > $last_code} {
                break
            }
            set index [lsearch -exact [dict get $part codes] $next]
            if {$index >= 0 && ([lindex [dict get $part gains] $index] - $target_db) * ($gain - $target_db) <= 0} {
                break
            }
            if {[llength [dict get $part codes]] > $last_code} {
                error "trim search did not converge after [llength [dict get $part codes]] codes"
            }
            set gain [gain $measure part $next [lindex [dict get $part codes] end] $nominal_step_db]
            set code $next
        }
        set chosen [nearest [dict get $part codes] [dict get $part gains] $target_db]
        set chosen_gain [gain $measure part $chosen "" $nominal_step_db]

        # refuse a part out of reach
        set reach [expr {$nominal_step_db / 2.0}]
        if {($chosen == $last_code && $chosen_gain < $target_db - $reach)
                || ($chosen == 0 && $chosen_gain > $target_db + $reach)} {
            refuse [format "part cannot reach %.1f dB: %.3f dB at code %d" $target_db $chosen_gain $chosen]
        }

        # one-bit neighbours of the chosen code, the widest group first
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            gain $measure part [expr {$chosen ^ (1 << $bit)}] $chosen $nominal_step_db
        }
        dict set part code $chosen
    } trap {TRIM REFUSED} {message} {
        dict set part status refused
        dict set part reason $message
    }
    return $part
}
