# Production trim procedure cases

source [file join $root_folder trim procedure.tcl]

# A part on the tester: a gain line in dB against the code, as output amplitudes
proc part_apply {code} {
    set ::part_code $code
    lappend ::part_applied $code
}

proc part_measure {offset step settle window frequency} {
    set ::part_window [list $settle $window $frequency]
    return [expr {$procedure::tone_v * pow(10.0, ($offset + $step * $::part_code) / 20.0)}]
}

proc part_table {amplitudes settle window frequency} {
    return [lindex $amplitudes $::part_code]
}

proc quiet {line} {}

proc new_part {} {
    set ::part_applied {}
}

case procedure_trims_a_part {
    new_part
    set result [procedure::trim part_apply {part_measure 21.8 0.28} quiet]
    check_equal [dict get $result code] 8 "21.8 dB + 8 steps = 24.04 dB"
    check_equal [dict get $result codes] {8 7} "codes tried"
    check_equal $::part_applied {8 7} "codes applied"
    check_near [dict get $result gain_db] 24.04 1e-6 "gain at the chosen code"
    check_near [dict get $result tester_s] 62e-6 1e-12 "two codes of 1 + 14 + 16 us"
    lassign $::part_window settle window frequency
    check_near $settle 14e-6 1e-12 "settling time"
    check_near $window 16e-6 1e-12 "window of 8 cycles"
    check_near $frequency 500e3 1e-6 "tone frequency"
}

case procedure_trims_both_ways {
    new_part
    check_equal [dict get [procedure::trim part_apply {part_measure 23.0 0.28} quiet] code] 4 "high part, 24.12 dB at code 4"
    new_part
    check_equal [dict get [procedure::trim part_apply {part_measure 20.45 0.28} quiet] code] 13 "low part, 24.09 dB at code 13"
}

case procedure_refuses_parts {
    new_part
    check_error {procedure::trim part_apply {part_measure 26.0 -0.28} quiet} "*does not rise*" "gain falling with the code"
    new_part
    check_error {procedure::trim part_apply {part_measure 18.0 0.28} quiet} "*cannot reach 24.0 dB*code 15*" "low part"
    new_part
    check_error {procedure::trim part_apply {part_measure 25.0 0.28} quiet} "*cannot reach 24.0 dB*code 0*" "high part"
}

case procedure_end_code_within_half_a_step {
    # 23.9 dB at code 15 lies 0.1 dB short, inside half of the 0.28 dB step
    new_part
    set result [procedure::trim part_apply {part_measure 19.7 0.28} quiet]
    check_equal [dict get $result code] 15 "end code kept"
    check_near [dict get $result gain_db] 23.9 1e-6 "gain at code 15"
}

case procedure_bad_amplitude {
    set amplitudes [lrepeat 16 1.6e-3]
    new_part
    check_error {procedure::trim part_apply [list part_table [lreplace $amplitudes 8 8 nan]] quiet} \
        "*output amplitude at code 8*" "nan amplitude"
    new_part
    check_error {procedure::trim part_apply [list part_table [lreplace $amplitudes 8 8 ""]] quiet} \
        "*output amplitude at code 8*" "no amplitude"
    new_part
    check_error {procedure::trim part_apply [list part_table [lreplace $amplitudes 8 8 -1e-3]] quiet} \
        "*must be positive*" "negative amplitude"
}

case procedure_logs_each_code {
    new_part
    set ::procedure_lines {}
    procedure::trim part_apply {part_measure 21.8 0.28} {lappend ::procedure_lines}
    check_equal [llength $::procedure_lines] 3 "two codes and the result"
    check_true {[string match "code  8  amplitude * gain 24.0400 dB" [lindex $::procedure_lines 0]]} "first line"
    check_true {[string match "chosen code 8 *codes tried 8 7*tester time 62 us" [lindex $::procedure_lines 2]]} "last line"
}
