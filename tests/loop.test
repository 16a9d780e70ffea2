# Loop margin cases

# Two-pole loop gain a/((1 + j f/p1)(1 + j f/p2)) as real and imaginary parts
proc two_pole_loop {frequencies gain pole1 pole2 {sign 1.0}} {
    set reals {}
    set imaginaries {}
    foreach f $frequencies {
        set x1 [expr {$f / $pole1}]
        set x2 [expr {$f / $pole2}]
        set real_denominator [expr {1.0 - $x1 * $x2}]
        set imaginary_denominator [expr {$x1 + $x2}]
        set size [expr {$real_denominator ** 2 + $imaginary_denominator ** 2}]
        lappend reals [expr {$sign * $gain * $real_denominator / $size}]
        lappend imaginaries [expr {-$sign * $gain * $imaginary_denominator / $size}]
    }
    return [list $reals $imaginaries]
}

# Exact unity crossing and margin of the two-pole loop
proc two_pole_answer {gain pole1 pole2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set size [expr {$gain / sqrt((1.0 + ($middle / $pole1) ** 2) * (1.0 + ($middle / $pole2) ** 2))}]
        if {$size > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set degrees [expr {180.0 / acos(-1.0)}]
    set margin [expr {180.0 - (atan($low / $pole1) + atan($low / $pole2)) * $degrees}]
    return [list $low $margin]
}

# loop_margin
case loop_margin_single_pole {
    set frequencies [log_sweep 1 1e8 40]
    lassign [two_pole_loop $frequencies 100.0 100.0 1e15] reals imaginaries
    set result [measure::loop_margin $frequencies $reals $imaginaries]
    check_relative [dict get $result crossover] 9999.5 0.01 "single-pole crossover"
    check_near [dict get $result phase_margin] 90.57 0.3 "single-pole margin"
    check_near [dict get $result low_gain_db] 40.0 0.01 "single-pole low-frequency gain"
}

case loop_margin_two_poles {
    set frequencies [log_sweep 1 1e9 40]
    lassign [two_pole_loop $frequencies 1000.0 10.0 10e3] reals imaginaries
    lassign [two_pole_answer 1000.0 10.0 10e3] crossover margin
    set result [measure::loop_margin $frequencies $reals $imaginaries]
    check_relative [dict get $result crossover] $crossover 0.01 "two-pole crossover"
    check_near [dict get $result phase_margin] $margin 0.5 "two-pole margin"
    check_true {$margin > 40 && $margin < 60} "two-pole case has a margin well away from 90"
}

case loop_margin_past_minus_180 {
    set frequencies [log_sweep 1 1e9 40]
    lassign [two_pole_loop $frequencies 1e6 1.0 10.0] reals imaginaries
    lassign [two_pole_answer 1e6 1.0 10.0] crossover margin
    set result [measure::loop_margin $frequencies $reals $imaginaries]
    check_near [dict get $result phase_margin] $margin 0.5 "margin of a nearly unstable loop"
    check_true {[dict get $result phase_margin] < 5.0} "small margin stays small"
}

# Three crossings, the worst one first and then last
case loop_margin_worst_crossing_both_orders {
    set frequencies {1 10 20 100 200 1000 2000 10000}
    set magnitudes {20 10 0.5 0.5 2 2 0.2 0.1}
    set worst_first {0 -140 -140 -100 -100 -100 -100 -100}
    set worst_last {0 -100 -100 -100 -100 -140 -140 -140}
    foreach phases [list $worst_first $worst_last] order {first last} {
        set reals {}
        set imaginaries {}
        foreach magnitude $magnitudes phase $phases {
            set radians [expr {$phase * acos(-1.0) / 180.0}]
            lappend reals [expr {$magnitude * cos($radians)}]
            lappend imaginaries [expr {$magnitude * sin($radians)}]
        }
        set result [measure::loop_margin $frequencies $reals $imaginaries]
        check_near [dict get $result phase_margin] 40.0 0.01 "worst margin kept, worst crossing $order"
        if {$order eq "first"} {
            check_true {[dict get $result crossover] > 10 && [dict get $result crossover] < 20} "crossover of the first crossing"
        } else {
            check_true {[dict get $result crossover] > 1000 && [dict get $result crossover] < 2000} "crossover of the last crossing"
        }
    }
}

case loop_margin_positive_feedback {
    set frequencies [log_sweep 1 1e8 20]
    lassign [two_pole_loop $frequencies 100.0 100.0 1e15 -1.0] reals imaginaries
    check_error {measure::loop_margin $frequencies $reals $imaginaries} "*not negative feedback*" "inverted loop refused"
}

case loop_margin_no_crossing {
    set frequencies [log_sweep 1 1e3 20]
    lassign [two_pole_loop $frequencies 100.0 100.0 1e15] reals imaginaries
    check_error {measure::loop_margin $frequencies $reals $imaginaries} "*does not fall to 1*" "sweep too short"
    lassign [two_pole_loop $frequencies 0.5 100.0 1e15] reals imaginaries
    check_error {measure::loop_margin $frequencies $reals $imaginaries} "*not above 1*" "gain below 1 everywhere"
}

case loop_margin_bad_input {
    check_error {measure::loop_margin {1 10} {5 0.1} {0}} "*unequal lengths*" "ragged columns"
    check_error {measure::loop_margin {1 10} {5 nan} {0 0}} "*not a finite number*" "nan refused"
    check_error {measure::loop_margin {10 1} {5 0.1} {0 0}} "*not increasing*" "falling frequencies"
    check_error {measure::loop_margin {1} {5} {0}} "*at least 2 points*" "one point"
}

case loop_margin_from_wrdata_table {
    set frequencies [log_sweep 1 1e8 20]
    lassign [two_pole_loop $frequencies 100.0 100.0 1e15] reals imaginaries
    set text ""
    foreach f $frequencies real $reals imaginary $imaginaries {
        append text [format " %.9e  %.9e  %.9e\n" $f $real $imaginary]
    }
    set columns [measure::read_columns [temp_file loop.txt $text]]
    set result [measure::loop_margin {*}$columns]
    check_relative [dict get $result crossover] 9999.5 0.01 "crossover from a table"
}
