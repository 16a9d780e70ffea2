# Measurements

# Every proc raises an error on a missing or garbled input and never returns a default in place of a figure.

package require math::linearalgebra

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Accept finite decimals only
# Tcl's own double check accepts nan, inf and hex, so a pattern is used instead.
proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc measure::require_number {value what} {
    if {![is_number $value]} {
        error "$what is not a finite number: \"$value\""
    }
}

proc measure::require_numbers {values what} {
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "$what item $index is not a finite number: \"$value\""
        }
        incr index
    }
}

proc measure::require_same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what have unequal lengths: [llength $first] and [llength $second]"
    }
}

proc measure::require_increasing {values what} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] <= [lindex $values [expr {$index - 1}]]} {
            error "$what not increasing at item $index"
        }
    }
}

# Check a frequency sweep and the columns taken over it
# columns maps each column's name to its values.
proc measure::require_sweep {frequencies columns} {
    dict for {name values} $columns {
        require_same_length $frequencies $values "frequencies and $name"
    }
    if {[llength $frequencies] < 2} {
        error "sweep needs at least 2 points, got [llength $frequencies]"
    }
    require_numbers $frequencies "frequencies"
    dict for {name values} $columns {
        require_numbers $values $name
    }
    if {[lindex $frequencies 0] <= 0} {
        error "frequencies must be positive"
    }
    require_increasing $frequencies "frequencies"
}

# Read a whole text file, naming it in the error when it is missing
proc measure::read_text {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a wrdata table into columns
proc measure::read_columns {path} {
    set text [read_text $path "table file"]
    set rows {}
    set line_number 0
    set width 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $line_number: not a finite number: \"$field\""
            }
        }
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "$path line $line_number: [llength $fields] fields, expected $width"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "table file has no data rows: $path"
    }
    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $column])}]
        }
        lappend columns $values
    }
    return $columns
}

# Weight uneven time steps
proc measure::trapezoid_weights {times} {
    set last [expr {[llength $times] - 1}]
    set weights {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [lindex $times [expr {max($index - 1, 0)}]]
        set after [lindex $times [expr {min($index + 1, $last)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }
    return $weights
}

# Solve a symmetric positive definite system with solveGauss
# solveGauss neither pivots nor checks its pivots. A zero pivot ends in Inf or in an arithmetic error, and both
# are raised here as a singular system.
proc measure::solve_gauss {matrix vector} {
    if {[catch {math::linearalgebra::solveGauss $matrix $vector} solution options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "ARITH"} {
            return -options $options $solution
        }
        error "linear system is singular"
    }
    foreach value $solution {
        if {![is_number $value]} {
            error "linear system is singular"
        }
    }
    return $solution
}

# Fit the tone amplitude
proc measure::tone_amplitude {times values frequency} {
    require_number $frequency "frequency"
    if {$frequency <= 0} {
        error "frequency must be positive: $frequency"
    }
    require_same_length $times $values "times and values"
    require_numbers $times "times"
    require_numbers $values "values"
    require_increasing $times "times"
    set count [llength $times]
    set cycles [expr {$count < 2 ? 0.0
        : ([lindex $times end] - [lindex $times 0]) * $frequency}]
    if {$cycles < 3.0} {
        error "samples cover [format %.3g $cycles] cycles, at least 3 needed"
    }
    if {$count < 4.0 * $cycles} {
        error "$count samples for [format %.3g $cycles] cycles, at least 4 per cycle needed"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set start [lindex $times 0]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    lassign [lrepeat 9 0.0] ss sc s1 cc c1 w1 ys yc y1
    foreach time $times value $values weight [trapezoid_weights $times] {
        set phase [expr {$omega * ($time - $start)}]
        set s [expr {sin($phase)}]
        set c [expr {cos($phase)}]
        set y [expr {$value - $mean}]
        set ss [expr {$ss + $weight * $s * $s}]
        set sc [expr {$sc + $weight * $s * $c}]
        set s1 [expr {$s1 + $weight * $s}]
        set cc [expr {$cc + $weight * $c * $c}]
        set c1 [expr {$c1 + $weight * $c}]
        set w1 [expr {$w1 + $weight}]
        set ys [expr {$ys + $weight * $y * $s}]
        set yc [expr {$yc + $weight * $y * $c}]
        set y1 [expr {$y1 + $weight * $y}]
    }
    lassign [solve_gauss [list [list $ss $sc $s1] [list $sc $cc $c1] [list $s1 $c1 $w1]] [list $ys $yc $y1]] a b
    return [expr {hypot($a, $b)}]
}

# Gain in dB
proc measure::gain_db {output_amplitude input_amplitude} {
    require_number $output_amplitude "output amplitude"
    require_number $input_amplitude "input amplitude"
    if {$output_amplitude <= 0 || $input_amplitude <= 0} {
        error "amplitudes must be positive: $output_amplitude, $input_amplitude"
    }
    return [expr {20.0 * log10(double($output_amplitude) / $input_amplitude)}]
}

# Interpolate a crossing in log frequency
proc measure::crossing {near far level} {
    lassign $near near_frequency near_gain
    lassign $far far_frequency far_gain
    set fraction [expr {($level - $near_gain) / ($far_gain - $near_gain)}]
    return [expr {exp(log($near_frequency)
        + $fraction * (log($far_frequency) - log($near_frequency)))}]
}

# Walk away from the reference to a crossing
proc measure::edge_search {points level} {
    set near [lindex $points 0]
    foreach far [lrange $points 1 end] {
        if {[lindex $far 1] <= $level} {
            return [crossing $near $far $level]
        }
        set near $far
    }
    return ""
}

# Gain at one frequency
proc measure::gain_at {frequencies gains frequency} {
    set index 0
    while {[lindex $frequencies [expr {$index + 1}]] < $frequency} {
        incr index
    }
    set low [list [lindex $frequencies $index] [lindex $gains $index]]
    incr index
    set high [list [lindex $frequencies $index] [lindex $gains $index]]
    set fraction [expr {log($frequency / [lindex $low 0])
        / log([lindex $high 0] / [lindex $low 0])}]
    return [expr {[lindex $low 1] + $fraction * ([lindex $high 1] - [lindex $low 1])}]
}

# Tone gain from a wrdata table
# The table holds time, output, time and source, as `wrdata FILE v(out) v(squid)` writes it.
proc measure::table_gain {path frequency} {
    set columns [read_columns $path]
    if {[llength $columns] != 4} {
        error "$path has [llength $columns] columns, expected time, output, time, source"
    }
    lassign $columns time output - source
    set output_amplitude [tone_amplitude $time $output $frequency]
    set source_amplitude [tone_amplitude $time $source $frequency]
    return [dict create output $output_amplitude source $source_amplitude gain_db [gain_db $output_amplitude $source_amplitude]]
}

# Band edges and peaking
proc measure::band_edges {frequencies magnitudes_db reference_frequency} {
    require_sweep $frequencies [dict create magnitudes $magnitudes_db]
    require_number $reference_frequency "reference frequency"
    if {$reference_frequency < [lindex $frequencies 0]
            || $reference_frequency > [lindex $frequencies end]} {
        error "reference frequency $reference_frequency outside the sweep\
            [lindex $frequencies 0] .. [lindex $frequencies end]"
    }
    set reference_db [gain_at $frequencies $magnitudes_db $reference_frequency]
    set level [expr {$reference_db - 3.0}]
    set below [list [list $reference_frequency $reference_db]]
    set above $below
    foreach frequency $frequencies gain $magnitudes_db {
        if {$frequency < $reference_frequency} {
            set below [linsert $below 1 [list $frequency $gain]]
        } elseif {$frequency > $reference_frequency} {
            lappend above [list $frequency $gain]
        }
    }
    set f_low [edge_search $below $level]
    if {$f_low eq ""} {
        error "f_low not found: gain stays above reference - 3 dB down to the sweep start"
    }
    set f_high [edge_search $above $level]
    if {$f_high eq ""} {
        error "f_high not found: gain stays above reference - 3 dB up to the sweep end"
    }
    set peak_db [expr {[tcl::mathfunc::max {*}$magnitudes_db] - $reference_db}]
    return [dict create reference_db $reference_db f_low $f_low f_high $f_high \
        peak_db $peak_db]
}

# Trim span and largest step
proc measure::trim_span_step {gains} {
    if {[llength $gains] < 2} {
        error "trim needs at least 2 gains, got [llength $gains]"
    }
    require_numbers $gains "gains"
    set step -1.0
    set worst_code -1
    for {set code 0} {$code < [llength $gains] - 1} {incr code} {
        set change [expr {abs([lindex $gains [expr {$code + 1}]] - [lindex $gains $code])}]
        if {$change > $step} {
            set step $change
            set worst_code $code
        }
    }
    set span [expr {double([lindex $gains end]) - [lindex $gains 0]}]
    return [dict create span $span step $step worst_code $worst_code]
}

# Nearest code to a target
# The lower code wins a tie.
proc measure::nearest_code {gains target} {
    if {[llength $gains] == 0} {
        error "nearest code needs at least one gain"
    }
    require_numbers $gains "gains"
    require_number $target "target"
    set best 0
    set best_distance [expr {abs([lindex $gains 0] - $target)}]
    for {set code 1} {$code < [llength $gains]} {incr code} {
        set distance [expr {abs([lindex $gains $code] - $target)}]
        if {$distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Crossover and phase margin of a loop gain
# The loop gain is taken as T = -v(return)/v(injected), so negative feedback gives a phase near 0 at the lowest frequency.
# Where the gain crosses 1 more than once, the crossing with the smallest margin is kept.
proc measure::loop_margin {frequencies real_parts imaginary_parts} {
    require_sweep $frequencies [dict create "real parts" $real_parts "imaginary parts" $imaginary_parts]

    # unwrap the phase from the lowest frequency
    set degrees [expr {180.0 / acos(-1.0)}]
    set magnitudes {}
    set phases {}
    foreach real $real_parts imaginary $imaginary_parts {
        set phase [expr {atan2($imaginary, $real) * $degrees}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        lappend phases $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain is [format %.3g [lindex $magnitudes 0]] at the lowest frequency, not above 1"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop gain phase is [format %.1f [lindex $phases 0]] degrees at the lowest frequency, which is not negative feedback"
    }

    # interpolate each unity crossing in log frequency and log gain
    set worst ""
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [expr {$index - 1}]
        set gain_before [expr {log([lindex $magnitudes $before])}]
        set gain_after [expr {log([lindex $magnitudes $index])}]
        if {($gain_before >= 0.0) == ($gain_after >= 0.0)} {
            continue
        }
        set fraction [expr {$gain_before / ($gain_before - $gain_after)}]
        set low [expr {log([lindex $frequencies $before])}]
        set high [expr {log([lindex $frequencies $index])}]
        set crossover [expr {exp($low + $fraction * ($high - $low))}]
        set phase [expr {[lindex $phases $before]
            + $fraction * ([lindex $phases $index] - [lindex $phases $before])}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < [dict get $worst phase_margin]} {
            set worst [dict create crossover $crossover phase_margin $margin]
        }
    }
    if {$worst eq ""} {
        error "loop gain does not fall to 1 within the sweep, which ends at [lindex $frequencies end] Hz"
    }
    dict set worst low_gain_db [expr {20.0 * log10([lindex $magnitudes 0])}]
    return $worst
}

# Input amplitude at which the gain first departs from its small-signal value by the limit
# deviations are the tone gains less the small-signal gain in dB, at increasing amplitudes. The crossing is
# interpolated as a power law between the last point inside the limit and the first one outside, or linearly in log
# amplitude where the point inside has no deviation.
proc measure::linear_range {amplitudes deviations limit} {
    require_same_length $amplitudes $deviations "amplitudes and deviations"
    if {[llength $amplitudes] < 2} {
        error "a linear range needs at least 2 amplitudes, got [llength $amplitudes]"
    }
    require_numbers $amplitudes "amplitudes"
    require_numbers $deviations "deviations"
    require_number $limit "limit"
    if {[lindex $amplitudes 0] <= 0 || $limit <= 0} {
        error "amplitudes and the limit must be positive"
    }
    require_increasing $amplitudes "amplitudes"
    if {abs([lindex $deviations 0]) >= $limit} {
        error "the gain departs by [lindex $deviations 0] dB already at the lowest amplitude [lindex $amplitudes 0]"
    }
    for {set index 1} {$index < [llength $amplitudes]} {incr index} {
        set outside [expr {abs([lindex $deviations $index])}]
        if {$outside >= $limit} {
            set before [expr {$index - 1}]
            set inside [expr {abs([lindex $deviations $before])}]
            if {$inside > 0} {
                set fraction [expr {log($limit / $inside) / log($outside / $inside)}]
            } else {
                set fraction [expr {$limit / $outside}]
            }
            set low [expr {log([lindex $amplitudes $before])}]
            set high [expr {log([lindex $amplitudes $index])}]
            return [expr {exp($low + $fraction * ($high - $low))}]
        }
    }
    error "the gain stays within $limit dB up to the largest amplitude [lindex $amplitudes end]"
}

# Time from a disturbance until the trace stays within band of its final value
# The final value is the last sample. A trace still outside the band in the last fifth of the window after start is
# taken as unsettled, so a drift that the window cuts short never reads as a fast recovery.
proc measure::recovery_time {times values start band} {
    require_same_length $times $values "times and values"
    if {[llength $times] < 3} {
        error "a recovery needs at least 3 samples, got [llength $times]"
    }
    require_numbers $times "times"
    require_numbers $values "values"
    require_number $start "start"
    require_number $band "band"
    require_increasing $times "times"
    if {$band <= 0} {
        error "the band must be positive, got $band"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "start $start outside the window [lindex $times 0] .. [lindex $times end]"
    }

    # find the last sample outside the band
    set final [lindex $values end]
    set last -1
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] > $start && abs([lindex $values $index] - $final) > $band} {
            set last $index
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # interpolate its way back into the band
    set next [expr {$last + 1}]
    set outside [expr {abs([lindex $values $last] - $final)}]
    set inside [expr {abs([lindex $values $next] - $final)}]
    set fraction [expr {($outside - $band) / ($outside - $inside)}]
    set time [expr {[lindex $times $last] + $fraction * ([lindex $times $next] - [lindex $times $last])}]
    set recovery [expr {$time - $start}]
    if {$recovery > 0.8 * ([lindex $times end] - $start)} {
        error "the trace leaves the band at [format %.4g $time], in the last fifth of the window, so it has not settled"
    }
    return $recovery
}
