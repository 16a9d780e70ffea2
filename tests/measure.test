# Measurement cases

set pi [expr {acos(-1.0)}]

# Sine samples with steps jittered around period/points_per_cycle.
proc sine_samples {frequency amplitude offset phase cycles points_per_cycle seed} {
    expr {srand($seed)}
    set nominal [expr {1.0 / ($frequency * $points_per_cycle)}]
    set stop [expr {$cycles / $frequency}]
    set times {}
    set values {}
    set time 0.0
    while {$time <= $stop} {
        lappend times $time
        lappend values [expr {$offset
            + $amplitude * sin(2.0 * $::pi * $frequency * $time + $phase)}]
        set time [expr {$time + $nominal * (0.4 + 1.2 * rand())}]
    }
    return [list $times $values]
}

# Log-spaced frequencies from start to stop.
proc log_sweep {start stop points_per_decade} {
    set decades [expr {log10(double($stop) / $start)}]
    set count [expr {int(round($decades * $points_per_decade))}]
    set frequencies {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$start * pow(10.0, $decades * $index / $count)}]
    }
    return $frequencies
}

# First-order high-pass times first-order low-pass, in dB.
proc band_pass_db {frequencies gain_db f_low f_high} {
    set gains {}
    foreach f $frequencies {
        set high_pass [expr {($f / $f_low) / sqrt(1.0 + ($f / $f_low) ** 2)}]
        set low_pass [expr {1.0 / sqrt(1.0 + ($f / $f_high) ** 2)}]
        lappend gains [expr {$gain_db + 20.0 * log10($high_pass * $low_pass)}]
    }
    return $gains
}

# First-order high-pass times second-order low-pass with quality factor q.
proc peaked_db {frequencies gain_db f_low f_pole q} {
    set gains {}
    foreach f $frequencies {
        set high_pass [expr {($f / $f_low) / sqrt(1.0 + ($f / $f_low) ** 2)}]
        set x [expr {$f / $f_pole}]
        set low_pass [expr {1.0 / sqrt((1.0 - $x * $x) ** 2 + ($x / $q) ** 2)}]
        lappend gains [expr {$gain_db + 20.0 * log10($high_pass * $low_pass)}]
    }
    return $gains
}

proc trim_line {first step count} {
    set gains {}
    for {set code 0} {$code < $count} {incr code} {
        lappend gains [expr {$first + $step * $code}]
    }
    return $gains
}

# read_columns

case read_columns_two_vectors {
    set columns [measure::read_columns [case_file wrdata_two_vectors.dat]]
    check_equal [llength $columns] 4 "column count"
    check_equal [llength [lindex $columns 0]] 3 "row count"
    check_near [lindex $columns 1 1] 1.1015 1e-12 "second value"
    check_near [lindex $columns 1 2] -3e-3 1e-15 "negative value"
    check_near [lindex $columns 3 0] 0.25 1e-12 "fourth column"
}

case read_columns_generated_table {
    set text ""
    foreach row {{0 1.5} {1e-9 -2.5e-3} {2e-9 7}} {
        append text [format " %.8e  %.8e \n" {*}$row]
    }
    set columns [measure::read_columns [temp_file generated.dat $text]]
    check_equal [llength $columns] 2 "column count"
    check_near [lindex $columns 1 1] -2.5e-3 1e-15 "value"
    check_near [lindex $columns 0 2] 2e-9 1e-20 "time"
}

case read_columns_missing_file {
    check_error {measure::read_columns [file join $::case_folder no_such_table.dat]} \
        "*not found*" "missing file"
}

case read_columns_empty_file {
    check_error {measure::read_columns [temp_file empty.dat ""]} \
        "*no data rows*" "empty file"
    check_error {measure::read_columns [case_file wrdata_blank.dat]} \
        "*no data rows*" "blank lines only"
}

case read_columns_non_numeric {
    check_error {measure::read_columns [case_file wrdata_text.dat]} \
        "*line 2*not a finite number*1.1O000000e+00*" "letter in a number"
}

case read_columns_nan {
    check_error {measure::read_columns [case_file wrdata_nan.dat]} \
        "*line 2*not a finite number*nan*" "nan field"
}

case read_columns_inf {
    check_error {measure::read_columns [case_file wrdata_inf.dat]} \
        "*line 2*not a finite number*-inf*" "inf field"
}

case read_columns_ragged {
    check_error {measure::read_columns [case_file wrdata_ragged.dat]} \
        "*line 2*1 fields, expected 2*" "ragged row"
}

# tone_amplitude

case tone_amplitude_irregular_steps {
    lassign [sine_samples 500e3 1.585e-3 1.1 0.7 10 50 7] times values
    set amplitude [measure::tone_amplitude $times $values 500e3]
    check_relative $amplitude 1.585e-3 0.002 "amplitude"
    check_relative $amplitude 1.585e-3 0.001 "amplitude to 0.1%"
}

case tone_amplitude_partial_cycle_window {
    lassign [sine_samples 500e3 1.585e-3 1.1 2.1 3.37 50 11] times values
    set amplitude [measure::tone_amplitude $times $values 500e3]
    check_relative $amplitude 1.585e-3 0.001 "amplitude"
}

case tone_amplitude_ignores_harmonic {
    lassign [sine_samples 500e3 1.0 0.0 0.0 10 50 13] times values
    set distorted {}
    foreach time $times value $values {
        lappend distorted [expr {$value + 0.1 * sin(2.0 * $::pi * 1.5e6 * $time)}]
    }
    set amplitude [measure::tone_amplitude $times $distorted 500e3]
    check_relative $amplitude 1.0 0.005 "fundamental amplitude"
}

case tone_amplitude_from_wrdata_table {
    lassign [sine_samples 500e3 1.585e-3 1.1 0.3 6 50 17] times values
    set text ""
    foreach time $times value $values {
        append text [format " %.8e  %.8e \n" $time $value]
    }
    lassign [measure::read_columns [temp_file sine.dat $text]] read_times read_values
    set amplitude [measure::tone_amplitude $read_times $read_values 500e3]
    check_relative $amplitude 1.585e-3 0.002 "amplitude"
}

case tone_amplitude_too_few_cycles {
    lassign [sine_samples 500e3 1.585e-3 1.1 0.0 2.5 50 19] times values
    check_error {measure::tone_amplitude $times $values 500e3} \
        "*at least 3 needed*" "2.5 cycles"
}

case tone_amplitude_unequal_lengths {
    lassign [sine_samples 500e3 1.0 0.0 0.0 5 50 23] times values
    check_error {measure::tone_amplitude $times [lrange $values 1 end] 500e3} \
        "*unequal lengths*" "one value short"
}

case tone_amplitude_non_increasing_time {
    lassign [sine_samples 500e3 1.0 0.0 0.0 5 50 29] times values
    lset times 40 [lindex $times 39]
    check_error {measure::tone_amplitude $times $values 500e3} \
        "*not increasing at item 40*" "repeated time"
}

case tone_amplitude_non_numeric {
    lassign [sine_samples 500e3 1.0 0.0 0.0 5 50 31] times values
    lset values 12 nan
    check_error {measure::tone_amplitude $times $values 500e3} \
        "*values item 12*nan*" "nan value"
    lset values 12 volts
    check_error {measure::tone_amplitude $times $values 500e3} \
        "*values item 12*volts*" "text value"
}

case tone_amplitude_bad_frequency {
    lassign [sine_samples 500e3 1.0 0.0 0.0 5 50 37] times values
    check_error {measure::tone_amplitude $times $values 0} "*positive*" "zero"
    check_error {measure::tone_amplitude $times $values -500e3} "*positive*" "negative"
    check_error {measure::tone_amplitude $times $values fast} "*not a finite number*" "text"
}

case tone_amplitude_empty_lists {
    check_error {measure::tone_amplitude {} {} 500e3} "*at least 3 needed*" "empty"
}

# gain_db

case gain_db_known_value {
    check_near [measure::gain_db 1.585e-3 1e-4] 24.0 0.01 "gain"
    check_near [measure::gain_db 1e-4 1.585e-3] -24.0 0.01 "swapped arguments"
    check_near [measure::gain_db 2 1] 6.0206 1e-4 "factor of 2"
}

case gain_db_bad_input {
    check_error {measure::gain_db 0 1e-4} "*positive*" "zero output"
    check_error {measure::gain_db 1e-3 -1e-4} "*positive*" "negative input"
    check_error {measure::gain_db 1e-3 nan} "*not a finite number*" "nan input"
    check_error {measure::gain_db {} 1e-4} "*not a finite number*" "empty output"
}

# band_edges

case band_edges_band_pass {
    set frequencies [log_sweep 1e3 1e9 20]
    set gains [band_pass_db $frequencies 24.0 70e3 30e6]
    set result [measure::band_edges $frequencies $gains 1e6]
    check_near [dict get $result reference_db] 24.0 0.05 "reference gain"
    check_relative [dict get $result f_low] 70e3 0.02 "f_low"
    check_relative [dict get $result f_high] 30e6 0.02 "f_high"
    check_near [dict get $result peak_db] 0.0 0.05 "peak"
}

case band_edges_off_grid_reference {
    set frequencies [log_sweep 1e3 1e9 10]
    set gains [band_pass_db $frequencies 24.0 70e3 30e6]
    set result [measure::band_edges $frequencies $gains 1.37e6]
    check_relative [dict get $result f_low] 70e3 0.02 "f_low"
    check_relative [dict get $result f_high] 30e6 0.02 "f_high"
}

case band_edges_peaked_response {
    set q 1.13
    set expected [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
    set frequencies [log_sweep 1e3 1e9 100]
    set gains [peaked_db $frequencies 24.0 70e3 20e6 $q]
    set result [measure::band_edges $frequencies $gains 1e6]
    check_near $expected 2.0 0.02 "peak of the model"
    check_near [dict get $result peak_db] 2.0 0.1 "peak"
    check_relative [dict get $result f_low] 70e3 0.02 "f_low"
    check_true {[dict get $result f_high] > 20e6} "f_high above the peak"
}

case band_edges_nearest_crossing {
    set frequencies {1e2 1e3 1e4 1e5 1e6 1e7 1e8}
    set gains {10.0 20.0 10.0 20.0 20.0 20.0 10.0}
    set result [measure::band_edges $frequencies $gains 1e6]
    check_relative [dict get $result f_low] [expr {1e5 / pow(10.0, 0.3)}] 1e-9 \
        "f_low nearest the reference"
    check_relative [dict get $result f_high] [expr {1e7 * pow(10.0, 0.3)}] 1e-9 \
        "f_high"
}

case band_edges_edge_outside_sweep {
    set frequencies [log_sweep 1e6 1e9 20]
    set gains [band_pass_db $frequencies 24.0 70e3 30e6]
    check_error {measure::band_edges $frequencies $gains 2e6} "*f_low not found*" \
        "low edge below the sweep"
    set frequencies [log_sweep 1e3 1e7 20]
    set gains [band_pass_db $frequencies 24.0 70e3 30e6]
    check_error {measure::band_edges $frequencies $gains 1e6} "*f_high not found*" \
        "high edge above the sweep"
}

case band_edges_reference_outside_sweep {
    set frequencies [log_sweep 1e3 1e9 20]
    set gains [band_pass_db $frequencies 24.0 70e3 30e6]
    check_error {measure::band_edges $frequencies $gains 100} "*outside the sweep*" \
        "below"
    check_error {measure::band_edges $frequencies $gains 2e9} "*outside the sweep*" \
        "above"
}

case band_edges_bad_sweep {
    set frequencies {1e3 1e4 1e5 1e6 1e7}
    set gains {10 20 20 20 10}
    check_error {measure::band_edges {1e3 1e5 1e4 1e6 1e7} $gains 1e5} \
        "*not increasing*" "unsorted"
    check_error {measure::band_edges $frequencies [lrange $gains 1 end] 1e5} \
        "*unequal lengths*" "unequal lengths"
    check_error {measure::band_edges $frequencies {10 20 nan 20 10} 1e5} \
        "*magnitudes item 2*nan*" "nan gain"
    check_error {measure::band_edges {1e3 1e4 x 1e6 1e7} $gains 1e5} \
        "*frequencies item 2*" "text frequency"
    check_error {measure::band_edges {} {} 1e5} "*at least 2 points*" "empty"
}

# trim_span_step

case trim_span_step_linear {
    set result [measure::trim_span_step [trim_line 21.9 0.28 16]]
    check_near [dict get $result span] 4.2 0.01 "span"
    check_near [dict get $result step] 0.28 1e-9 "step"
}

case trim_span_step_reversed {
    set result [measure::trim_span_step [lreverse [trim_line 21.9 0.28 16]]]
    check_near [dict get $result span] -4.2 0.01 "span"
    check_near [dict get $result step] 0.28 1e-9 "step"
}

case trim_span_step_big_step_at_code_5 {
    set gains [trim_line 21.9 0.28 16]
    for {set code 6} {$code < 16} {incr code} {
        lset gains $code [expr {[lindex $gains $code] + 0.7}]
    }
    set result [measure::trim_span_step $gains]
    check_near [dict get $result step] 0.98 1e-9 "step"
    check_equal [dict get $result worst_code] 5 "worst code"
    check_near [dict get $result span] 4.9 0.01 "span"
}

case trim_span_step_worst_early_and_late {
    set early {0.0 1.0 1.3 1.6 1.9}
    set result [measure::trim_span_step $early]
    check_equal [dict get $result worst_code] 0 "early"
    check_near [dict get $result step] 1.0 1e-9 "early step"
    set late {0.0 0.3 0.6 0.9 1.9}
    set result [measure::trim_span_step $late]
    check_equal [dict get $result worst_code] 3 "late"
    check_near [dict get $result step] 1.0 1e-9 "late step"
}

case trim_span_step_tie_prefers_lower {
    set result [measure::trim_span_step {0.0 0.5 1.0 1.5}]
    check_equal [dict get $result worst_code] 0 "equal steps"
}

case trim_span_step_downward_step {
    set result [measure::trim_span_step {0.0 0.3 -0.6 -0.3 0.0}]
    check_near [dict get $result step] 0.9 1e-9 "absolute step"
    check_equal [dict get $result worst_code] 1 "worst code"
    check_near [dict get $result span] 0.0 1e-12 "span"
}

case trim_span_step_bad_input {
    check_error {measure::trim_span_step {}} "*at least 2*" "empty"
    check_error {measure::trim_span_step {21.9}} "*at least 2*" "one value"
    check_error {measure::trim_span_step {21.9 22.2 nan 22.8}} "*item 2*nan*" "nan"
    check_error {measure::trim_span_step {21.9 22.2 dB}} "*item 2*dB*" "text"
}

# nearest_code

case nearest_code_candidate_first_and_last {
    check_equal [measure::nearest_code {24.0 21.0 22.0 23.0} 24.1] 0 "first"
    check_equal [measure::nearest_code {21.0 22.0 23.0 24.0} 24.1] 3 "last"
    check_equal [measure::nearest_code {21.0 22.0 23.0 24.0} 22.4] 1 "middle"
}

case nearest_code_on_trim_line {
    set gains [trim_line 21.9 0.28 16]
    check_equal [measure::nearest_code $gains 24.05] 8 "24.05 dB"
    check_equal [measure::nearest_code [lreverse $gains] 24.05] 7 "reversed"
}

case nearest_code_tie_prefers_lower {
    check_equal [measure::nearest_code {1.0 2.0 3.0} 2.5] 1 "tie"
    check_equal [measure::nearest_code {3.0 2.0 1.0} 2.5] 0 "tie reversed"
}

case nearest_code_bad_input {
    check_error {measure::nearest_code {} 24.0} "*at least one*" "empty"
    check_error {measure::nearest_code {21.9 x 22.5} 24.0} "*item 1*" "text gain"
    check_error {measure::nearest_code {21.9 22.2} inf} "*target*" "inf target"
}

# Write times and two tones as wrdata does
proc tone_table {name output_amplitude source_amplitude} {
    lassign [sine_samples 500e3 1.0 0.0 0.3 10 50 5] times unit
    set text ""
    foreach time $times value $unit {
        set output [expr {1.0 + $output_amplitude * $value}]
        set source [expr {$source_amplitude * $value}]
        append text "$time $output $time $source\n"
    }
    return [temp_file $name $text]
}

case table_gain_known_tone {
    set tone [measure::table_gain [tone_table gain.dat 1.585e-3 1e-4] 500e3]
    check_near [dict get $tone gain_db] 24.0 0.01 "gain"
    check_relative [dict get $tone source] 1e-4 0.001 "source amplitude"
    set swapped [measure::table_gain [tone_table swapped.dat 1e-4 1.585e-3] 500e3]
    check_near [dict get $swapped gain_db] -24.0 0.01 "swapped columns give the opposite sign"
}

case table_gain_bad_input {
    check_error {measure::table_gain [file join $::temp_folder absent.dat] 500e3} "*not found*" "missing table"
    check_error {measure::table_gain [temp_file two.dat "0 1.1\n1e-7 1.2\n"] 500e3} "*2 columns*" "two columns"
    check_error {measure::table_gain [case_file wrdata_nan.dat] 500e3} "*not a finite number*nan*" "nan field"
}

# Deviation of a gain that expands as the square of the amplitude, 0.1 dB at 1.5 mV
proc square_deviations {amplitudes sign} {
    return [lmap amplitude $amplitudes {expr {$sign * 0.1 * ($amplitude / 1.5e-3) ** 2}}]
}

case linear_range_known_answer {
    set amplitudes {0.3e-3 1e-3 2e-3 3e-3}
    set range [measure::linear_range $amplitudes [square_deviations $amplitudes 1] 0.1]
    check_relative $range 1.5e-3 0.05 "expansion reaches 0.1 dB at 1.5 mV"
    check_true {$range > 1e-3 && $range < 2e-3} "between the bracketing points"
    set compressed [measure::linear_range $amplitudes [square_deviations $amplitudes -1] 0.1]
    check_near $compressed $range 1e-12 "compression gives the same range"
    check_relative [measure::linear_range $amplitudes [square_deviations $amplitudes 1] 0.4] 3e-3 0.05 "0.4 dB at 3 mV"
}

case linear_range_first_crossing {
    # the gain expands, then falls back through zero
    set amplitudes {0.3e-3 1e-3 2e-3 3e-3 10e-3}
    set range [measure::linear_range $amplitudes {0.003 0.04 0.18 0.52 -0.43} 0.1]
    check_true {$range > 1e-3 && $range < 2e-3} "first crossing, between 1 and 2 mV"
    set late [measure::linear_range $amplitudes {0.003 0.04 0.05 0.09 -0.43} 0.1]
    check_true {$late > 3e-3 && $late < 10e-3} "crossing on the compressed side, between 3 and 10 mV"
}

case linear_range_bad_input {
    check_error {measure::linear_range {1e-3 2e-3} {0.01} 0.1} "*unequal lengths*" "lengths"
    check_error {measure::linear_range {1e-3} {0.01} 0.1} "*at least 2*" "one point"
    check_error {measure::linear_range {2e-3 1e-3} {0.01 0.2} 0.1} "*not increasing*" "amplitudes out of order"
    check_error {measure::linear_range {1e-3 2e-3} {0.01 nan} 0.1} "*not a finite number*" "nan deviation"
    check_error {measure::linear_range {1e-3 2e-3} {0.01 0.05} 0.1} "*stays within*" "range beyond the sweep"
    check_error {measure::linear_range {1e-3 2e-3} {0.2 0.3} 0.1} "*already at the lowest*" "range below the sweep"
    check_error {measure::linear_range {-1e-3 2e-3} {0.01 0.3} 0.1} "*positive*" "negative amplitude"
}

# Trace that is flat until start, then leaves its final value and decays back
proc decay_samples {start excursion tau stop step} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + 1e-12} {set time [expr {$time + $step}]} {
        lappend times $time
        if {$time <= $start} {
            lappend values 1.0
        } else {
            lappend values [expr {1.0 + $excursion * exp(-($time - $start) / $tau)}]
        }
    }
    return [list $times $values]
}

case recovery_time_exponential {
    # 5 mV decaying with 2 us reaches 1 mV after 2 us times ln 5
    lassign [decay_samples 10e-6 5e-3 2e-6 60e-6 10e-9] times values
    set recovery [measure::recovery_time $times $values 10e-6 1e-3]
    check_relative $recovery [expr {2e-6 * log(5.0)}] 0.01 "rise of 5 mV"
    lassign [decay_samples 10e-6 -5e-3 2e-6 60e-6 10e-9] times values
    check_relative [measure::recovery_time $times $values 10e-6 1e-3] [expr {2e-6 * log(5.0)}] 0.01 "dip of 5 mV"
    lassign [decay_samples 10e-6 5e-3 4e-6 60e-6 10e-9] times values
    check_relative [measure::recovery_time $times $values 10e-6 1e-3] [expr {4e-6 * log(5.0)}] 0.01 "twice the time constant"
}

case recovery_time_last_exit {
    # out at 2, back in at 2.8, out again at 4 and in for good at 4.5
    set times {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set values {0 0 3e-3 0.5e-3 2e-3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
    check_near [measure::recovery_time $times $values 1 1e-3] 3.5 1e-9 "last exit, not the first"
    set values {0 0 2e-3 0.5e-3 -3e-3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
    check_near [measure::recovery_time $times $values 1 1e-3] [expr {4 + 2.0 / 3 - 1}] 1e-9 "larger excursion last, below the final value"
}

case recovery_time_ignores_before_start {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {5e-3 0 0 0 2e-3 0 0 0 0 0 0}
    check_near [measure::recovery_time $times $values 3 1e-3] 1.5 1e-9 "excursion before start ignored"
    set values {5e-3 0 0 0 0 0 0 0 0 0 0}
    check_near [measure::recovery_time $times $values 3 1e-3] 0.0 1e-12 "no excursion after start"
}

case recovery_time_unsettled {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times $index
        lappend values [expr {$index < 10 ? 0.0 : 1e-3 * ($index - 10)}]
    }
    check_error {measure::recovery_time $times $values 10 1e-3} "*not settled*" "drift to the end of the window"
}

case recovery_time_bad_input {
    check_error {measure::recovery_time {0 1 2} {0 1} 0.5 1e-3} "*unequal lengths*" "lengths"
    check_error {measure::recovery_time {0 1} {0 1} 0.5 1e-3} "*at least 3*" "two samples"
    check_error {measure::recovery_time {0 1 2} {0 x 1} 0.5 1e-3} "*not a finite number*" "garbled value"
    check_error {measure::recovery_time {0 2 1} {0 1 1} 0.5 1e-3} "*not increasing*" "times out of order"
    check_error {measure::recovery_time {0 1 2} {0 1 1} 0.5 0} "*positive*" "zero band"
    check_error {measure::recovery_time {0 1 2} {0 1 1} 3 1e-3} "*outside the window*" "start after the window"
    check_error {measure::recovery_time {} {} 0 1e-3} "*at least 3*" "empty trace"
}
