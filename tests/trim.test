# Trim search cases

# Return the gain of a code on a straight trim line, and count the calls
proc line_gain {offset step code} {
    incr ::trim_calls
    return [expr {$offset + $step * $code}]
}

proc table_gain {table code} {
    incr ::trim_calls
    return [lindex $table $code]
}

# Error message of a refused step, and fail on any other error
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "part not refused"
    }
    if {[dict get $options -errorcode] ne {TRIM REFUSED}} {
        error "not a refusal: $message"
    }
    return $message
}

# Reason of a refused search, and fail on a trimmed part
proc search_refusal {measure} {
    set result [trim::search $measure 24.0 0.29]
    if {[dict get $result status] ne "refused"} {
        error "part not refused, trimmed to code [dict get $result code]"
    }
    if {[dict get $result code] ne ""} {
        error "a refused part has the code [dict get $result code]"
    }
    return [dict get $result reason]
}

case trim_search_on_line {
    set ::trim_calls 0
    set result [trim::search {line_gain 21.75 0.29} 24.0 0.29]
    check_equal [dict get $result code] 8 "code nearest 24 dB (24.07 against 23.78)"
    check_equal [dict get $result codes] {8 7 0 12 10 9} "search, then the neighbours from the widest group"
    check_equal $::trim_calls 6 "each code measured once"
}

case trim_search_walks_past_a_short_step {
    # the real step is 0.6 of the nominal one, so the first guess falls short
    set result [trim::search {line_gain 22.56 0.174} 24.0 0.29]
    check_equal [dict get $result code] 8 "code 8 gives 23.95 dB"
    set result [trim::search {line_gain 22.9 0.174} 24.0 0.29]
    check_equal [dict get $result code] 6 "code 6 gives 23.94 dB"
}

case trim_search_from_both_sides {
    set high [trim::search {line_gain 20.2 0.29} 24.0 0.29]
    check_equal [dict get $high code] 13 "gain low, code 13 gives 23.97 dB"
    set low [trim::search {line_gain 22.5 0.29} 24.0 0.29]
    check_equal [dict get $low code] 5 "gain high, code 5 gives 23.95 dB"
}

case trim_search_at_the_ends {
    check_true {[string match "part cannot reach*code 15" [search_refusal {line_gain 18.0 0.29}]]} "gain out of reach below"
    check_true {[string match "part cannot reach*code 0" [search_refusal {line_gain 25.0 0.29}]]} "gain out of reach above"
    check_equal [dict get [trim::search {line_gain 19.75 0.29} 24.0 0.29] code] 15 "0.1 dB short at code 15"
}

case trim_step_check {
    check_true {[string match "*code 8 to code 9 is -0.290 dB, expected +0.290 dB" [refusal {trim::check_step 8 24.0 9 23.71 0.29}]]} "sign"
    check_true {[string match "*code 8 to code 7 is +0.290 dB*" [refusal {trim::check_step 8 24.0 7 24.29 0.29}]]} "sign downwards"
    check_true {[string match "*code 8 to code 12 is +2.400 dB, expected +1.160 dB" [refusal {trim::check_step 8 24.0 12 26.4 0.29}]]} "twice the step"
    check_true {[string match "*is +0.100 dB*" [refusal {trim::check_step 8 24.0 9 24.1 0.29}]]} "a third of the step"
    trim::check_step 8 24.0 9 24.42 0.29
    trim::check_step 8 24.0 9 24.16 0.29
    trim::check_step 9 24.0 1 21.7 0.29
    check_passed
}

case trim_search_sign {
    check_true {[string match "trim step from code 8 to code 9 *" [search_refusal {line_gain 26.1 -0.28}]]} "backwards trim"
    check_true {[string match "trim step from code 8 to code 11 is +0.000 dB*" [search_refusal [list table_gain [lrepeat 16 23]]]]} "flat trim"
}

case trim_search_returns_a_refused_part {
    set ::trim_calls 0
    set result [trim::search {line_gain 26.1 -0.28} 24.0 0.29]
    check_equal [dict get $result status] refused "falling trim"
    check_equal [dict get $result codes] {8 9} "codes measured up to the refusal"
    check_near [lindex [dict get $result gains] 0] 23.86 1e-9 "gain at code 8"
    check_near [lindex [dict get $result gains] 1] 23.58 1e-9 "gain at code 9"
    check_equal $::trim_calls 2 "no code measured after the refusal"

    # refused at a neighbour, after the walk
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {21.7 + 0.29 * $code}]
    }
    lset table 0 23.0
    set result [trim::search [list table_gain $table] 24.0 0.29]
    check_equal [dict get $result status] refused "code 0 off the line"
    check_true {[string match "trim step from code 8 to code 0 *" [dict get $result reason]]} "reason names the neighbour"
    check_equal [dict get $result codes] {8 7 0} "codes measured, the neighbour last"
}

case trim_search_bad_measurement {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {21.7 + 0.29 * $code}]
    }
    lset table 7 nan
    check_error {trim::search [list table_gain $table] 24.0 0.29} "*gain at code 7*" "nan gain"
    check_error {trim::search [list table_gain {}] 24.0 0.29} "*gain at code 8*" "missing gain"
    lset table 7 23.73
    lset table 0 x
    check_error {trim::search [list table_gain $table] 24.0 0.29} "*gain at code 0*" "text gain at a neighbour"
}
