# Real-number model runs

set model_root [file join [file dirname [file normalize [info script]]] ..]
source [file join $model_root lib measure.tcl]

namespace eval model {
    variable root $::model_root
    variable names {
        gm_in c_bypass esr_bypass esl_bypass share_fold pole_fold_hz
        gm_unit_fb gm_unit_out g_mirror c_mirror tau_hold
        servo_unity_hz servo_pole_hz gm_source g_out c_out c_next g_feed c_feed
        out_level bypass_level vdd_level iref_level gain_factor
        weight3 weight2 weight1 weight0
    }
    variable samples_per_cycle 32
    variable window_cycles 8
}

# Write a parameter file, every name exactly once
proc model::write_parameters {path parameters} {
    variable names
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "unknown model parameter: $name"
        }
    }
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "model parameter missing: $name"
        }
        set value [dict get $parameters $name]
        if {![measure::is_number $value]} {
            close $channel
            error "model parameter $name is not a finite number: \"$value\""
        }
        puts $channel [format "%s %.10g" $name $value]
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
# source is in or vdd. noise is the output noise density in V/rtHz, added with the given seed.
proc model::tone {program parameters_path code source frequency amplitude settle window supply {noise 0} {seed 1}} {
    variable samples_per_cycle
    set table [file join [file dirname $program] tone_[pid].txt]
    file delete $table
    if {[catch {exec vvp -n $program +params=$parameters_path +code=$code +source=$source \
            +frequency=$frequency +amplitude=$amplitude +settle=$settle +window=$window \
            +samples_per_cycle=$samples_per_cycle +supply=$supply +noise=$noise +seed=$seed \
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

# Complex numbers as {real imaginary} pairs
namespace eval complex {}

proc complex::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex::subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc complex::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc complex::scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc complex::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc complex::require {a what} {
    if {[llength $a] != 2} {
        error "$what is not a complex pair: \"$a\""
    }
    measure::require_numbers $a $what
}

# Fit H = dc / (1 + j f / pole) from its value at a low and a high frequency
# The low point gives dc from Re(1/H), the high point the pole from the phase.
proc model::fit_pole {low f_low high f_high} {
    complex::require $low "low-frequency value"
    complex::require $high "high-frequency value"
    set inverse_low [complex::divide {1 0} $low]
    set inverse_high [complex::divide {1 0} $high]
    if {[lindex $inverse_low 0] <= 0 || [lindex $inverse_high 1] <= 0} {
        error "not a single lagging pole: $low at $f_low Hz, $high at $f_high Hz"
    }
    return [dict create dc [expr {1.0 / [lindex $inverse_low 0]}] \
        pole_hz [expr {$f_high * [lindex $inverse_high 0] / [lindex $inverse_high 1]}]]
}

# Time constant of a unity lag 1 / (1 + j w tau) from its value at one frequency
proc model::fit_lag_time {value frequency} {
    complex::require $value "lag value"
    set inverse [complex::divide {1 0} $value]
    if {[lindex $inverse 1] <= 0} {
        error "not a lag: $value at $frequency Hz"
    }
    return [expr {[lindex $inverse 1] / (2.0 * acos(-1.0) * $frequency)}]
}

# Response of a unity lag at one frequency
proc model::lag_response {tau frequency} {
    return [complex::divide {1 0} [list 1.0 [expr {2.0 * acos(-1.0) * $frequency * $tau}]]]
}

# Fit H = 1 / (j f/unity (1 + j f/pole)), exact at one frequency
# 1/H = j f/unity - f^2/(unity pole), so H must lag by between 90 and 180 degrees.
proc model::fit_integrator {value frequency} {
    complex::require $value "integrator value"
    set inverse [complex::divide {1 0} $value]
    if {[lindex $inverse 0] >= 0 || [lindex $inverse 1] <= 0} {
        error "not an integrator with a pole: $value at $frequency Hz lags by less than 90 or more than 180 degrees"
    }
    set unity [expr {$frequency / [lindex $inverse 1]}]
    return [dict create unity_hz $unity pole_hz [expr {-$frequency * $frequency / ($unity * [lindex $inverse 0])}]]
}
