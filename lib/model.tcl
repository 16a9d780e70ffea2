# Real-number model runs

package require math::complexnumbers

set model_root [file join [file dirname [file normalize [info script]]] ..]
source [file join $model_root lib measure.tcl]

namespace eval model {
    variable root $::model_root

    # every parameter with its rule: any finite value, positive, not negative, or a positive whole count
    variable rules {
        gm_in positive c_bypass positive esr_bypass not_negative esl_bypass positive
        g_tail not_negative g_tail_gate not_negative tail_gate_hz positive
        g_input_supply any g_input_ripple any input_ripple_hz positive
        share_fold positive pole_fold_hz positive
        feedback_units count output_units count
        gm_unit_fb positive gm_unit_out positive switch_hz positive c_switch not_negative g_mirror not_negative c_mirror positive c_wire_mirror not_negative
        tau_hold positive servo_unity_hz positive servo_pole_hz positive gm_source not_negative
        g_out positive c_out not_negative c_wire_out not_negative c_next not_negative
        c_mirror_out not_negative c_wire_mirror_out not_negative
        g_supply_out not_negative c_supply_out not_negative g_mirror_ground not_negative c_mirror_ground not_negative
        g_ripple_slow any ripple_slow_hz positive g_ripple_fast any ripple_fast_hz positive
        out_level any bypass_level any vdd_level positive iref_level positive gain_factor positive
        weight3 not_negative weight2 not_negative weight1 not_negative weight0 not_negative
    }
    variable names [dict keys $rules]
    variable samples_per_cycle 32
    variable window_cycles 8
}

# Check one parameter against its rule
proc model::check_parameter {name value} {
    variable rules
    if {![dict exists $rules $name]} {
        error "unknown model parameter: $name"
    }
    if {![measure::is_number $value]} {
        error "model parameter $name is not a finite number: \"$value\""
    }
    switch [dict get $rules $name] {
        positive {
            if {$value <= 0} {
                error "model parameter $name must be positive: $value"
            }
        }
        not_negative {
            if {$value < 0} {
                error "model parameter $name must not be negative: $value"
            }
        }
        count {
            if {$value < 1 || $value != floor($value)} {
                error "model parameter $name must be a positive whole count: $value"
            }
        }
    }
}

# Write a parameter file, every name exactly once
proc model::write_parameters {path parameters} {
    variable names
    dict for {name value} $parameters {
        check_parameter $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model parameter missing: $name"
        }
    }
    set channel [open $path w]
    foreach name $names {
        puts $channel [format "%s %.10g" $name [dict get $parameters $name]]
    }
    close $channel
}

# Read a parameter file strictly
proc model::read_parameters {path} {
    variable names
    set text [measure::read_text $path "model parameter file"]
    set parameters {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields name value
        if {[llength $fields] != 2 || ![measure::is_number $value]} {
            error "$path line $line_number: expected a name and a number: \"$line\""
        }
        if {$name ni $names} {
            error "$path line $line_number: unknown model parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path line $line_number: $name given twice"
        }
        if {[catch {check_parameter $name $value} message]} {
            error "$path line $line_number: $message"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: model parameter missing: $name"
        }
    }
    return $parameters
}

# Compile the model and its testbench
proc model::build {folder} {
    variable root
    set program [file join $folder scrim_preamp.vvp]
    exec iverilog -g2012 -o $program [file join $root model scrim_preamp.sv] \
        [file join $root model scrim_preamp_tb.sv] 2>@1
    return $program
}

# Run one tone and return the output amplitude from a sine fit over the window
# source is in or vdd. noise is the output noise density in V/rtHz, added with the given seed, white up to the
# Nyquist rate or, with noise_pole in Hz, through that pole. tester_noise is white noise in V rms a sample.
# capture_samples sets the samples a cycle in the window; the settling runs at the model's own step.
proc model::tone {program parameters_path code source frequency amplitude settle window supply {noise 0} {seed 1}
        {noise_pole 0} {tester_noise 0} {capture_samples ""}} {
    variable samples_per_cycle
    if {$capture_samples eq ""} {
        set capture_samples $samples_per_cycle
    }
    set table [file join [file dirname $program] tone_[pid].txt]
    file delete $table
    if {[catch {exec vvp -n $program +params=$parameters_path +code=$code +source=$source \
            +frequency=$frequency +amplitude=$amplitude +settle=$settle +window=$window \
            +samples_per_cycle=$samples_per_cycle +capture_samples_per_cycle=$capture_samples \
            +supply=$supply +noise=$noise +seed=$seed +noise_pole=$noise_pole +tester_noise=$tester_noise \
            +table=$table 2>@1} output]} {
        error "model run failed: $output"
    }
    if {[regexp -line {FATAL|ERROR|error} $output]} {
        error "model run failed: $output"
    }
    lassign [measure::read_columns $table] times values
    file delete $table
    return [measure::tone_amplitude $times $values $frequency]
}

# Settling time for a tone: 100 us, at least 20 and at most 100 cycles
# The hold and servo states settle in 100 us. Above 1 MHz they carry too little signal to matter.
proc model::settle_time {frequency} {
    set cycles [expr {max(20.0, min(100e-6 * $frequency, 100.0))}]
    return [expr {$cycles / $frequency}]
}

# Gain of a small tone from in or from vdd to out
proc model::gain_db {program parameters_path code source frequency supply} {
    variable window_cycles
    set amplitude 100e-6
    set output [tone $program $parameters_path $code $source $frequency $amplitude \
        [settle_time $frequency] [expr {$window_cycles / $frequency}] $supply]
    return [measure::gain_db $output $amplitude]
}

# Gain over a list of frequencies
proc model::sweep {program parameters_path code frequencies supply} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [gain_db $program $parameters_path $code in $frequency $supply]
    }
    return $gains
}

# Frequencies for the band edges, 10 a decade from 10 kHz to 300 MHz
proc model::edge_frequencies {} {
    set frequencies {}
    for {set index 0} {$index <= 45} {incr index} {
        set frequency [expr {1e4 * pow(10.0, $index / 10.0)}]
        if {$frequency > 3.0001e8} {
            break
        }
        lappend frequencies $frequency
    }
    return $frequencies
}

# Check a math::complexnumbers value, a {real imaginary} pair
proc model::require_complex {value what} {
    if {[llength $value] != 2} {
        error "$what is not a complex pair: \"$value\""
    }
    measure::require_numbers $value $what
}

# Fit H = dc / (1 + j f / pole) from its value at a low and a high frequency
# The low point gives dc from Re(1/H), the high point the pole from the phase.
proc model::fit_pole {low f_low high f_high} {
    require_complex $low "low-frequency value"
    require_complex $high "high-frequency value"
    set inverse_low [math::complexnumbers::/ {1 0} $low]
    set inverse_high [math::complexnumbers::/ {1 0} $high]
    if {[lindex $inverse_low 0] <= 0 || [lindex $inverse_high 1] <= 0} {
        error "not a single lagging pole: $low at $f_low Hz, $high at $f_high Hz"
    }
    return [dict create dc [expr {1.0 / [lindex $inverse_low 0]}] \
        pole_hz [expr {$f_high * [lindex $inverse_high 0] / [lindex $inverse_high 1]}]]
}

# Time constant of a unity lag 1 / (1 + j w tau) from its value at one frequency
proc model::fit_lag_time {value frequency} {
    require_complex $value "lag value"
    set inverse [math::complexnumbers::/ {1 0} $value]
    if {[lindex $inverse 1] <= 0} {
        error "not a lag: $value at $frequency Hz"
    }
    return [expr {[lindex $inverse 1] / (2.0 * acos(-1.0) * $frequency)}]
}

# Response of a unity lag at one frequency
proc model::lag_response {tau frequency} {
    return [math::complexnumbers::/ {1 0} [list 1.0 [expr {2.0 * acos(-1.0) * $frequency * $tau}]]]
}

# Fit H = 1 / (j f/unity (1 + j f/pole)), exact at one frequency
# 1/H = j f/unity - f^2/(unity pole), so H must lag by between 90 and 180 degrees.
proc model::fit_integrator {value frequency} {
    require_complex $value "integrator value"
    set inverse [math::complexnumbers::/ {1 0} $value]
    if {[lindex $inverse 0] >= 0 || [lindex $inverse 1] <= 0} {
        error "not an integrator with a pole: $value at $frequency Hz lags by less than 90 or more than 180 degrees"
    }
    set unity [expr {$frequency / [lindex $inverse 1]}]
    return [dict create unity_hz $unity pole_hz [expr {-$frequency * $frequency / ($unity * [lindex $inverse 0])}]]
}

# Fit Y = g + gate / (1 + j f / gate_hz) from its value at a low and a high frequency
# The high point gives g from its real part, the low point the lag that remains, and the two are refined in turn.
proc model::fit_conductance_and_lag {low f_low high f_high} {
    require_complex $low "low-frequency value"
    require_complex $high "high-frequency value"
    set lag_high {0 0}
    for {set pass 0} {$pass < 8} {incr pass} {
        set conductance [expr {[lindex $high 0] - [lindex $lag_high 0]}]
        set inverse [math::complexnumbers::/ {1 0} [math::complexnumbers::- $low [list $conductance 0]]]
        if {[lindex $inverse 0] == 0 || [lindex $inverse 1] / [lindex $inverse 0] <= 0} {
            error "no lag above a conductance: $low at $f_low Hz, $high at $f_high Hz"
        }
        set gate [expr {1.0 / [lindex $inverse 0]}]
        set gate_hz [expr {$f_low * [lindex $inverse 0] / [lindex $inverse 1]}]
        set lag_high [math::complexnumbers::/ [list $gate 0] [list 1.0 [expr {$f_high / $gate_hz}]]]
    }
    return [dict create conductance $conductance gate $gate gate_hz $gate_hz]
}

# Value of that fit at one frequency
proc model::conductance_and_lag {fit frequency} {
    set lag [math::complexnumbers::/ [list [dict get $fit gate] 0] [list 1.0 [expr {$frequency / [dict get $fit gate_hz]}]]]
    return [math::complexnumbers::+ [list [dict get $fit conductance] 0] $lag]
}

# Units of the load at a code: enabled and held on the fed-back side, enabled and held on the output side
# counts is the dict of units::counts, its weights for groups 3 to 0.
proc model::code_units {counts code} {
    if {![string is digit -strict $code] || $code > 15} {
        error "trim code must be 0 to 15: \"$code\""
    }
    set switched_high 0
    set switched_low 0
    foreach bit {3 2 1 0} weight [dict get $counts weights] {
        if {($code >> $bit) & 1} {
            incr switched_high $weight
        } else {
            incr switched_low $weight
        }
    }
    return [dict create \
        enabled_feedback [expr {[dict get $counts feedback] + $switched_low}] held_feedback $switched_high \
        enabled_output [expr {[dict get $counts output] + $switched_high}] held_output $switched_low]
}

# Capacitors of one subcircuit in a netlist, summed for each pair of nodes
# The keys are the two node names in order, so "mirror out" and "out mirror" fall together.
proc model::read_capacitors {path cell} {
    set text [measure::read_text $path "netlist"]
    set inside 0
    set found 0
    set capacitors {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $head]} {
            continue
        }
        if {[llength $fields] != 4 || [catch {spice::number [lindex $fields 3]} value]} {
            error "$path line $line_number: unparsed capacitor: \"$line\""
        }
        set pair [lsort [lrange $fields 1 2]]
        if {[dict exists $capacitors $pair]} {
            set value [expr {[dict get $capacitors $pair] + $value}]
        }
        dict set capacitors $pair $value
    }
    if {$found != 1} {
        error "$path: [expr {$found ? "subcircuit $cell defined $found times" : "no subcircuit $cell"}]"
    }
    return $capacitors
}

# Capacitance between a node and another, or from the node to every other node when other is empty
proc model::capacitance_at {capacitors node {other ""}} {
    set total 0.0
    dict for {pair value} $capacitors {
        if {$node ni $pair || [lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        if {$other eq "" || $other in $pair} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Value of a fit g + j 2 pi f c + slow / (1 + j f/slow_hz) + fast / (1 + j f/fast_hz) at one frequency
proc model::admittance_and_lags {fit frequency} {
    set value [list [dict get $fit conductance] [expr {2.0 * acos(-1.0) * $frequency * [dict get $fit capacitance]}]]
    foreach name {slow fast} {
        set lag [math::complexnumbers::/ [list [dict get $fit $name] 0] [list 1.0 [expr {$frequency / [dict get $fit ${name}_hz]}]]]
        set value [math::complexnumbers::+ $value $lag]
    }
    return $value
}

# Fit g + j 2 pi f c and two lags of any sign to values over a band, each value weighted by its inverse magnitude
# For each pair of poles on a grid of steps from lowest to highest, g, c and the two gains follow by least squares.
# The pair of least residual is kept, and a residual of more than limit (relative rms) is refused.
proc model::fit_admittance_and_lags {frequencies values {lowest 1e3} {highest 3e6} {steps 61} {limit 0.15}} {
    measure::require_same_length $frequencies $values "frequencies and values"
    if {[llength $frequencies] < 4} {
        error "a fit of two lags needs at least 4 values, got [llength $frequencies]"
    }
    measure::require_numbers $frequencies "frequencies"
    foreach value $values {
        require_complex $value "value"
    }
    set pi [expr {acos(-1.0)}]
    set poles {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend poles [expr {$lowest * pow($highest / $lowest, double($step) / ($steps - 1))}]
    }

    # weighted columns at every frequency: conductance, capacitance and one lag for each pole
    set columns {}
    set target {}
    foreach frequency $frequencies value $values {
        set weight [expr {1.0 / [math::complexnumbers::mod $value]}]
        set row [list [list $weight 0] [list 0 [expr {2.0 * $pi * $frequency * $weight}]]]
        foreach pole $poles {
            lappend row [math::complexnumbers::* [math::complexnumbers::/ {1 0} [list 1.0 [expr {$frequency / $pole}]]] [list $weight 0]]
        }
        lappend columns $row
        lappend target [math::complexnumbers::* $value [list $weight 0]]
    }

    # inner products of every pair of columns, and of each column with the values
    set count [expr {$steps + 2}]
    for {set first 0} {$first < $count} {incr first} {
        set product($first,target) 0.0
        for {set second $first} {$second < $count} {incr second} {
            set product($first,$second) 0.0
        }
    }
    set norm 0.0
    foreach row $columns value $target {
        lassign $value vr vi
        set norm [expr {$norm + $vr * $vr + $vi * $vi}]
        for {set first 0} {$first < $count} {incr first} {
            lassign [lindex $row $first] ar ai
            set product($first,target) [expr {$product($first,target) + $ar * $vr + $ai * $vi}]
            for {set second $first} {$second < $count} {incr second} {
                lassign [lindex $row $second] br bi
                set product($first,$second) [expr {$product($first,$second) + $ar * $br + $ai * $bi}]
            }
        }
    }

    # least squares for each pair of poles
    set best ""
    for {set slow 0} {$slow < $steps} {incr slow} {
        for {set fast [expr {$slow + 1}]} {$fast < $steps} {incr fast} {
            set chosen [list 0 1 [expr {$slow + 2}] [expr {$fast + 2}]]
            set matrix {}
            set vector {}
            foreach first $chosen {
                set equation {}
                foreach second $chosen {
                    lappend equation $product([expr {min($first, $second)}],[expr {max($first, $second)}])
                }
                lappend matrix $equation
                lappend vector $product($first,target)
            }
            if {[catch {measure::solve_gauss $matrix $vector} solution]} {
                continue
            }
            set residual $norm
            foreach gain $solution first $chosen {
                set residual [expr {$residual - $gain * $product($first,target)}]
            }
            if {$best eq "" || $residual < [lindex $best 0]} {
                set best [list $residual $slow $fast $solution]
            }
        }
    }
    if {$best eq ""} {
        error "no pair of lags fits the values"
    }
    lassign $best residual slow fast solution
    set rms [expr {sqrt(max($residual, 0.0) / (2.0 * [llength $frequencies]))}]
    if {$rms > $limit} {
        error "two lags leave a relative rms residual of [format %.3f $rms], more than $limit"
    }
    lassign $solution conductance capacitance slow_gain fast_gain
    return [dict create conductance $conductance capacitance $capacitance \
        slow $slow_gain slow_hz [lindex $poles $slow] fast $fast_gain fast_hz [lindex $poles $fast] residual $rms]
}

# Pole of a unity lag 1 / (1 + j f / pole) from its value at one frequency, its gain left free
proc model::lag_pole_hz {value frequency} {
    require_complex $value "lag value"
    set inverse [math::complexnumbers::/ {1 0} $value]
    if {[lindex $inverse 0] <= 0 || [lindex $inverse 1] <= 0} {
        error "not a lag: $value at $frequency Hz"
    }
    return [expr {$frequency * [lindex $inverse 0] / [lindex $inverse 1]}]
}
