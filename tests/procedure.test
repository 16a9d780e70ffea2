# Production trim procedure cases

source [file join $root_folder trim procedure.tcl]

# A part on the tester: a gain in dB for each code that reaches the array, as output amplitudes
# wiring maps the code on the pins to the code that the array sees.
proc part_apply {code} {
    set ::part_code $code
    lappend ::part_applied $code
}

proc part_measure {offset step settle window frequency} {
    lappend ::part_settles $settle
    set ::part_window [list $window $frequency]
    set code [{*}$::part_wiring $::part_code]
    return [expr {$procedure::tone_v * pow(10.0, ($offset + $step * $code) / 20.0)}]
}

proc part_table {amplitudes settle window frequency} {
    return [lindex $amplitudes $::part_code]
}

proc straight {code} {
    return $code
}

proc quiet {line} {}

proc new_part {{wiring straight}} {
    set ::part_applied {}
    set ::part_settles {}
    set ::part_wiring $wiring
}

# Expected analog test time of a part: the power-up capture, the later captures and the final write
proc expected_tester_s {captures trimmed} {
    set window [procedure::window_s]
    set first [expr {$procedure::apply_s + $procedure::powerup_s + $window}]
    set later [expr {($captures - 1) * ($procedure::apply_s + $procedure::code_settle_s + $window)}]
    return [expr {$first + $later + ($trimmed ? $procedure::apply_s : 0.0)}]
}

case procedure_trims_a_part {
    new_part
    set result [procedure::trim part_apply {part_measure 21.8 0.29} quiet]
    check_equal [dict get $result status] trimmed "status"
    check_equal [dict get $result code] 8 "21.8 dB + 8 steps = 24.12 dB, nearer than 23.83 dB"
    check_equal [dict get $result codes] {8 7 0 12 10 9} "search, then the one-bit neighbours of code 8"
    check_equal $::part_applied {8 7 0 12 10 9 8} "codes applied, the chosen code last"
    check_near [dict get $result gain_db] 24.12 1e-6 "gain at the chosen code"
    check_near [dict get $result tester_s] [expected_tester_s 6 1] 1e-12 "test time"
    check_near [dict get $result tester_s] 413e-6 1e-12 "317 us to the first gain, 5 x 19 us, 1 us to program"
    check_near [lindex $::part_settles 0] 300e-6 1e-12 "power-up wait before the first capture"
    check_near [lindex $::part_settles 1] 2e-6 1e-12 "code settling before a later capture"
    lassign $::part_window window frequency
    check_near $window 16e-6 1e-12 "window of 8 cycles"
    check_near $frequency 500e3 1e-6 "tone frequency"
}

case procedure_longest_test {
    # parts with even steps of 0.25 to 0.29 dB and every gain at code 8 that the trim can reach, 0.01 dB apart
    set longest 0
    foreach step {0.25 0.27 0.28 0.29} {
        for {set hundredths 2000} {$hundredths <= 2800} {incr hundredths} {
            new_part
            set offset [expr {$hundredths / 100.0 - 8 * $step}]
            set result [procedure::trim part_apply [list part_measure $offset $step] quiet]
            if {[dict get $result status] ne "trimmed"} {
                continue
            }
            set longest [expr {max($longest, [llength [dict get $result codes]])}]
            check_true {[dict get $result tester_s] <= [expected_tester_s 7 1] + 1e-12} "test time at $hundredths hundredths, $step dB"
        }
    }
    check_equal $longest 7 "most codes for a part that the trim reaches"
    check_near [expected_tester_s 7 1] 432e-6 1e-12 "longest test, 317 us and 6 x 19 us and 1 us"
}

case procedure_trims_both_ways {
    new_part
    check_equal [dict get [procedure::trim part_apply {part_measure 23.0 0.29} quiet] code] 3 "high part, 23.87 dB at code 3 against 24.16 at 4"
    new_part
    check_equal [dict get [procedure::trim part_apply {part_measure 20.2 0.29} quiet] code] 13 "low part, 23.97 dB at code 13"
}

case procedure_tie_takes_the_lower_code {
    # 23.9 and 24.1 dB lie 0.1 dB either side, reached walking down and walking up
    new_part
    set down [procedure::trim part_apply {part_measure 22.5 0.2} quiet]
    check_equal [lrange [dict get $down codes] 0 1] {8 7} "walk down"
    check_equal [dict get $down code] 7 "tie of codes 7 and 8"
    new_part
    set up [procedure::trim part_apply {part_measure 22.3 0.2} quiet]
    check_equal [lrange [dict get $up codes] 0 1] {8 9} "walk up"
    check_equal [dict get $up code] 8 "tie of codes 8 and 9"
}

case procedure_refuses_parts_out_of_reach {
    new_part
    set low [procedure::trim part_apply {part_measure 18.0 0.29} quiet]
    check_equal [dict get $low status] refused "low part"
    check_true {[string match "part cannot reach 24.0 dB: 22.350 dB at code 15" [dict get $low reason]]} "low part reason"
    check_equal [dict get $low codes] {8 15} "codes tried"
    check_equal [dict get $low code] "" "no code"
    check_near [dict get $low tester_s] [expected_tester_s 2 0] 1e-12 "test time of a refused part"
    new_part
    set high [procedure::trim part_apply {part_measure 25.0 0.29} quiet]
    check_true {[string match "part cannot reach 24.0 dB: 25.000 dB at code 0" [dict get $high reason]]} "high part reason"
    check_equal $::part_applied {8 0} "a refused part is not programmed"
}

case procedure_end_code_within_half_a_step {
    # 23.9 dB at code 15 lies 0.1 dB short, inside half of the 0.29 dB step
    new_part
    set result [procedure::trim part_apply {part_measure 19.7 0.28} quiet]
    check_equal [dict get $result code] 15 "end code kept"
    check_near [dict get $result gain_db] 23.9 1e-6 "gain at code 15"
}

case procedure_refuses_a_falling_part {
    new_part
    set result [procedure::trim part_apply {part_measure 26.0 -0.28} quiet]
    check_equal [dict get $result status] refused "status"
    check_true {[string match "trim step from code 8 to code 9 is -0.280 dB, expected +0.290 dB" [dict get $result reason]]} "reason"
    check_true {[llength [dict get $result codes]] <= 3} "refused within three codes"
}

# Trim pins crossed: trim3 drives group 0 and trim0 group 3
proc crossed {code} {
    return [expr {($code & 6) | (($code >> 3) & 1) | (($code & 1) << 3)}]
}

proc stuck_high {bit code} {
    return [expr {$code | (1 << $bit)}]
}

proc stuck_low {bit code} {
    return [expr {$code & ~(1 << $bit)}]
}

case procedure_refuses_crossed_pins {
    new_part crossed
    set result [procedure::trim part_apply {part_measure 21.8 0.29} quiet]
    check_equal [dict get $result status] refused "status"
    check_true {[string match "trim step from code 8 to code * expected *" [dict get $result reason]]} "reason"
    check_true {[llength [dict get $result codes]] <= 3} "refused within three codes"

    # a part whose code 8 reads 24 dB through the crossing
    new_part crossed
    set high [procedure::trim part_apply {part_measure 23.71 0.29} quiet]
    check_equal [dict get $high status] refused "high part"
    check_true {[llength [dict get $high codes]] <= 3} "high part refused within three codes"
}

case procedure_refuses_stuck_bits {
    # trim3 stuck high on a high part, which walks down from code 8
    new_part {stuck_high 3}
    set high [procedure::trim part_apply {part_measure 22.2 0.29} quiet]
    check_equal [dict get $high status] refused "trim3 stuck high"
    check_true {[string match "trim step from code 8 to code 6 is +1.740 dB, expected -0.580 dB" [dict get $high reason]]} "stuck high reason"
    check_true {[llength [dict get $high codes]] <= 3} "refused within three codes"
    new_part {stuck_low 0}
    set low [procedure::trim part_apply {part_measure 21.8 0.29} quiet]
    check_equal [dict get $low status] refused "trim0 stuck low"
    check_true {[string match "trim step from code 8 to code 7 is -0.580 dB, expected -0.290 dB" [dict get $low reason]]} "stuck low reason"
    check_true {[llength [dict get $low codes]] <= 3} "refused within three codes"
}

proc inverted {code} {
    return [expr {15 - $code}]
}

case procedure_refuses_every_defect_over_the_offsets {
    set wirings [list crossed inverted]
    foreach bit {3 2 1 0} {
        lappend wirings [list stuck_high $bit] [list stuck_low $bit]
    }
    foreach wiring $wirings {
        set longest 0
        for {set tenth 0} {$tenth <= 51} {incr tenth} {
            set offset [expr {19.5 + 0.1 * $tenth}]
            new_part $wiring
            set result [procedure::trim part_apply [list part_measure $offset 0.29] quiet]
            if {[dict get $result status] ne "refused"} {
                error "$wiring part with [format %.1f $offset] dB at code 0 trimmed to code [dict get $result code]"
            }
            set longest [expr {max($longest, [llength [dict get $result codes]])}]
        }
        check_true {$longest <= 6} "$wiring refused within six codes (longest $longest)"
    }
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
    procedure::trim part_apply {part_measure 21.8 0.29} {lappend ::procedure_lines}
    check_equal [llength $::procedure_lines] 7 "six codes and the result"
    check_true {[string match "code  8  amplitude * gain 24.1200 dB" [lindex $::procedure_lines 0]]} "first line"
    check_true {[string match "chosen code 8 *codes tried 8 7 0 12 10 9*tester time 413 us" [lindex $::procedure_lines end]]} "last line"
    new_part
    set ::procedure_lines {}
    procedure::trim part_apply {part_measure 26.0 -0.28} {lappend ::procedure_lines}
    check_true {[string match "refused: trim step from code 8 to code 9 *codes tried 8 9*tester time 336 us" [lindex $::procedure_lines end]]} "refusal line"
}

# Parts on the real-number model, from the plain parameter set of the model cases
# The model restarts from its operating point at every capture, so each capture waits out the tone start.
proc model_part_measure {path settle window frequency} {
    set settle [expr {max($settle, [model::settle_time $frequency])}]
    return [model::tone [model_program] $path [{*}$::part_wiring $::part_code] in $frequency \
        $procedure::tone_v $settle $window 1.8]
}

# Plain part scaled to a gain at code 8 of 24.1 dB, or as given
proc model_part {name changes {gain_db 24.1}} {
    set parameters [dict merge [plain_parameters] $changes]
    set path [parameter_file $name.txt $parameters]
    set gain [model::gain_db [model_program] $path 8 in 500e3 1.8]
    dict set parameters gain_factor [expr {pow(10.0, ($gain_db - $gain) / 20.0)}]
    return [parameter_file $name.txt $parameters]
}

case procedure_on_the_model {
    new_part
    set good [procedure::trim part_apply [list model_part_measure [model_part good {}]] quiet]
    check_equal [dict get $good status] trimmed "good part"
    check_equal [dict get $good code] 8 "24.1 dB at code 8"

    # trim3 and trim0 crossed where the pins meet the groups, as in the planted layout fault
    new_part
    set crossed [procedure::trim part_apply [list model_part_measure [model_part crossed {weight3 1 weight0 8}]] quiet]
    check_equal [dict get $crossed status] refused "crossed part"
    check_true {[string match "trim step from code 8 to code * expected *" [dict get $crossed reason]]} "crossed part reason"
    check_true {[llength [dict get $crossed codes]] <= 3} "crossed part refused within three codes"

    # trim3 stuck high on a part 0.5 dB high, which walks down from code 8
    new_part {stuck_high 3}
    set stuck [procedure::trim part_apply [list model_part_measure [model_part stuck {} 24.6]] quiet]
    check_equal [dict get $stuck status] refused "stuck part"
    check_true {[string match "trim step from code 8 to code 6 is +* expected -*" [dict get $stuck reason]]} "stuck part reason"
    check_true {[llength [dict get $stuck codes]] <= 3} "stuck part refused within three codes"

    # every pin inverted, so the gain falls with the code
    new_part inverted
    set falling [procedure::trim part_apply [list model_part_measure [model_part good {}]] quiet]
    check_equal [dict get $falling status] refused "falling part"
    check_true {[string match "trim step from code 8 to code * is -* expected +*" [dict get $falling reason]]} "falling part reason"
    check_true {[llength [dict get $falling codes]] <= 3} "falling part refused within three codes"
    check_true {[dict get $falling tester_s] > $procedure::powerup_s} "test time of the falling part"
}
