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

case trim_search_on_line {
    set ::trim_calls 0
    set result [trim::search {line_gain 21.85 0.28} 24.0 0.28]
    check_equal [dict get $result code] 8 "code nearest 24 dB (24.09 against 23.81)"
    check_true {$::trim_calls <= 3} "measured codes"
}

case trim_search_walks_past_a_wrong_step {
    # the real step is half the nominal one, so the first guess falls short
    set result [trim::search {line_gain 23.0 0.14} 24.0 0.28]
    check_equal [dict get $result code] 7 "code 7 gives 23.98 dB"
}

case trim_search_from_both_sides {
    set high [trim::search {line_gain 20.3 0.28} 24.0 0.28]
    check_equal [dict get $high code] 13 "gain low, code 13 gives 23.94 dB"
    set low [trim::search {line_gain 22.5 0.28} 24.0 0.28]
    check_equal [dict get $low code] 5 "gain high, code 5 gives 23.90 dB"
}

case trim_search_at_the_ends {
    check_equal [dict get [trim::search {line_gain 18.0 0.28} 24.0 0.28] code] 15 "gain out of reach below"
    check_equal [dict get [trim::search {line_gain 25.0 0.28} 24.0 0.28] code] 0 "gain out of reach above"
}

case trim_search_sign {
    check_error {trim::search {line_gain 26.1 -0.28} 24.0 0.28} "*does not rise*" "backwards trim"
    check_error {trim::search [list table_gain {23 23 23 23 23 23 23 23 23 23 23 23 23 23 23 23}] 24.0 0.28} "*does not rise*" "flat trim"
}

case trim_search_bad_measurement {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {22.0 + 0.28 * $code}]
    }
    lset table 7 nan
    check_error {trim::search [list table_gain $table] 24.0 0.28} "*gain at code 7*" "nan gain"
    check_error {trim::search [list table_gain {}] 24.0 0.28} "*gain at code 8*" "missing gain"
}
