# Trim code search

namespace eval trim {}

# Walk from code 8 until two measured codes bracket the target, then keep the nearer
# measure is a command prefix that takes a code and returns its gain in dB.
proc trim::search {measure target_db nominal_step_db} {
    set codes {}
    set gains {}
    set code 8
    while {1} {
        if {[lsearch -exact $codes $code] < 0} {
            set gain [{*}$measure $code]
            measure::require_number $gain "gain at code $code"
            lappend codes $code
            lappend gains $gain
            if {[llength $codes] == 1} {
                set code [expr {min(15, max(0, 8 + round(($target_db - $gain) / $nominal_step_db)))}]
                continue
            }
        }
        set gain [lindex $gains [lsearch -exact $codes $code]]
        set next [expr {$gain < $target_db ? $code + 1 : $code - 1}]
        if {$next < 0 || $next > 15} {
            break
        }
        set index [lsearch -exact $codes $next]
        if {$index >= 0 && ([lindex $gains $index] - $target_db) * ($gain - $target_db) <= 0} {
            break
        }
        if {[llength $codes] >= 16} {
            error "trim search did not converge after 16 codes"
        }
        set code $next
    }
    check_rising $codes $gains
    return [dict create code [lindex $codes [measure::nearest_code $gains $target_db]] codes $codes gains $gains]
}

# Refuse a trim whose gain does not rise with the code, because the nearest code would then be chance
proc trim::check_rising {codes gains} {
    set order [lsort -integer -indices $codes]
    set previous {}
    foreach index $order {
        set gain [lindex $gains $index]
        if {$previous ne {} && $gain <= $previous} {
            error "trim gain does not rise with the code at code [lindex $codes $index]"
        }
        set previous $gain
    }
}
