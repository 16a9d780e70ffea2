# Real-number model cases

source [file join $root_folder lib model.tcl]

# A part whose gain, edges and supply rejection follow from a few terms
# The servo, hold filter, fold, switch, wiring and supply terms are made negligible, and each case sets its own.
proc plain_parameters {} {
    return [dict create \
        gm_in 0.02 c_bypass 47e-9 esr_bypass 0 esl_bypass 1e-15 \
        g_tail 0 g_tail_gate 0 tail_gate_hz 1e4 g_input_supply 0 g_input_ripple 0 input_ripple_hz 1e4 \
        share_fold 0.9 pole_fold_hz 1e12 feedback_units 52 output_units 52 \
        gm_unit_fb 1e-5 gm_unit_out 1e-5 switch_hz 1e12 c_switch 0 g_mirror 6.7e-5 c_mirror 1e-15 c_wire_mirror 0 \
        tau_hold 1.0 servo_unity_hz 1e-3 servo_pole_hz 1e12 gm_source 1e-4 \
        g_out 1e-3 c_out 2e-12 c_wire_out 0 c_next 2e-12 c_mirror_out 0 c_wire_mirror_out 0 \
        g_supply_out 0 c_supply_out 0 g_mirror_ground 0 c_mirror_ground 0 \
        g_ripple_slow 0 ripple_slow_hz 4e3 g_ripple_fast 0 ripple_fast_hz 1e6 \
        out_level 1.0 bypass_level 1.0 vdd_level 1.8 iref_level 20e-6 \
        gain_factor 1 weight3 8 weight2 4 weight1 2 weight0 1]
}

# Build the model once into the scratch folder
proc model_program {} {
    if {![info exists ::model_program]} {
        set ::model_program [model::build $::temp_folder]
    }
    return $::model_program
}

proc parameter_file {name parameters} {
    set path [file join $::temp_folder $name]
    model::write_parameters $path $parameters
    return $path
}

# Loop impedance of the bypass, 1/gm_in + 1/(j w C), and the share of the input signal that reaches the fold
proc bypass_loop {parameters frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    return [list [expr {1.0 / [dict get $parameters gm_in]}] [expr {-1.0 / ($omega * [dict get $parameters c_bypass])}]]
}

# Input-referred rejection of the model in dB, from a tone on in and one on vdd
proc model_rejection {path frequency} {
    return [expr {[model::gain_db [model_program] $path 8 in $frequency 1.8]
        - [model::gain_db [model_program] $path 8 vdd $frequency 1.8]}]
}

# Midband gain at code 8 of the plain part, k = 60/59 units against g_mirror and g_out
proc plain_midband {} {
    return [expr {0.9 * 60 * 1e-5 / (59 * 1e-5 + 6.7e-5) / 1e-3}]
}

case model_known_gain {
    # gm_eff s (B + 8) gm_out / ((A + 7) gm_fb + g_mirror) / g_out at code 8, gm_eff = 1/|1/gm_in + 1/(j w C)|
    set parameters [plain_parameters]
    set path [parameter_file plain.txt $parameters]
    foreach frequency {200e3 500e3 2e6} {
        set expected [expr {20.0 * log10([plain_midband] / [math::complexnumbers::mod [bypass_loop $parameters $frequency]])}]
        check_near [model::gain_db [model_program] $path 8 in $frequency 1.8] $expected 0.02 \
            "gain at [format %g $frequency] Hz, expected [format %.3f $expected] dB"
    }
}

case model_known_edges {
    # f_low = gm_in / (2 pi C) and f_high = g_out / (2 pi (c_out + c_wire_out + c_next))
    set parameters [plain_parameters]
    set pi [expr {acos(-1.0)}]
    set frequencies [model::edge_frequencies]
    set edges [measure::band_edges $frequencies [model::sweep [model_program] [parameter_file plain.txt $parameters] 8 $frequencies 1.8] 500e3]
    check_relative [dict get $edges f_low] [expr {0.02 / (2 * $pi * 47e-9)}] 0.02 "f_low near 67.7 kHz"
    check_relative [dict get $edges f_high] [expr {1e-3 / (2 * $pi * 4e-12)}] 0.02 "f_high near 39.8 MHz"
    dict set parameters c_wire_out 1e-12
    set edges [measure::band_edges $frequencies [model::sweep [model_program] [parameter_file wired.txt $parameters] 8 $frequencies 1.8] 500e3]
    check_relative [dict get $edges f_high] [expr {1e-3 / (2 * $pi * 5e-12)}] 0.02 "f_high near 31.8 MHz with 1 pF of wiring at out"
}

case model_known_high_frequency {
    # mirror and out coupled by their capacitance, switched groups behind their switches, solved as two nodes
    set parameters [plain_parameters]
    dict set parameters c_mirror 0.5e-12
    dict set parameters c_wire_mirror 0.1e-12
    dict set parameters c_mirror_out 0.15e-12
    dict set parameters c_wire_mirror_out 0.05e-12
    dict set parameters switch_hz 50e6
    dict set parameters c_switch 0.2e-12
    set path [parameter_file coupled.txt $parameters]
    dict with parameters {}
    foreach frequency {10e6 20e6 40e6} {
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        set switch [math::complexnumbers::/ {1 0} [list 1.0 [expr {$frequency / $switch_hz}]]]
        set between [list 0 [expr {$omega * ($c_mirror_out + $c_wire_mirror_out)}]]
        set y_mirror [math::complexnumbers::+ [list [expr {60 * $gm_unit_fb - 8 * $gm_unit_fb + $g_mirror}] [expr {$omega * ($c_mirror + $c_wire_mirror)}]] \
            [math::complexnumbers::+ $between [math::complexnumbers::* $switch [list [expr {7 * $gm_unit_fb}] [expr {$omega * $c_switch}]]]]]
        set y_out [math::complexnumbers::+ [list $g_out [expr {$omega * ($c_out + $c_next)}]] $between]
        set forward [math::complexnumbers::- [math::complexnumbers::+ [list [expr {52 * $gm_unit_out}] 0] [math::complexnumbers::* $switch [list [expr {8 * $gm_unit_out}] 0]]] $between]
        set drawn [math::complexnumbers::* [math::complexnumbers::/ {1 0} [bypass_loop $parameters $frequency]] [list $share_fold 0]]
        # y_mirror v_m - between v_o = -drawn and forward v_m + y_out v_o = 0
        set v_mirror [math::complexnumbers::/ [math::complexnumbers::- $drawn] \
            [math::complexnumbers::+ $y_mirror [math::complexnumbers::/ [math::complexnumbers::* $between $forward] $y_out]]]
        set v_out [math::complexnumbers::- [math::complexnumbers::/ [math::complexnumbers::* $forward $v_mirror] $y_out]]
        set expected [expr {20.0 * log10([math::complexnumbers::mod $v_out])}]
        check_near [model::gain_db [model_program] $path 8 in $frequency 1.8] $expected 0.05 \
            "gain at [format %g $frequency] Hz, expected [format %.3f $expected] dB"
    }
}

case model_known_tail_rejection {
    # supply current i into the source node returns through the capacitor, so the input sees i / (j w C)
    # The same current from the input device's term must give the same rejection.
    set tail [plain_parameters]
    dict set tail g_tail 2e-4
    dict set tail g_tail_gate 8e-4
    dict set tail tail_gate_hz 14e3
    set input [plain_parameters]
    dict set input g_input_supply 2e-4
    dict set input g_input_ripple 8e-4
    dict set input input_ripple_hz 14e3
    set tail_path [parameter_file tail.txt $tail]
    set input_path [parameter_file input.txt $input]
    foreach frequency {100e3 1e6} {
        set current [math::complexnumbers::+ {2e-4 0} [math::complexnumbers::/ {8e-4 0} [list 1.0 [expr {$frequency / 14e3}]]]]
        set expected [expr {20.0 * log10(2.0 * acos(-1.0) * $frequency * 47e-9 / [math::complexnumbers::mod $current])}]
        check_near [model_rejection $tail_path $frequency] $expected 0.05 \
            "tail rejection at [format %g $frequency] Hz, expected [format %.2f $expected] dB"
        check_near [model_rejection $input_path $frequency] $expected 0.05 "input device's term at [format %g $frequency] Hz"
    }
}

case model_known_output_rejection {
    # vdd drives g_supply_out + j w c_supply_out into out, the signal gm_eff s k-stage into the same node
    set parameters [plain_parameters]
    dict set parameters g_supply_out 1e-5
    dict set parameters c_supply_out 0.2e-12
    set path [parameter_file direct.txt $parameters]
    foreach frequency {1e6 10e6} {
        set direct [list 1e-5 [expr {2.0 * acos(-1.0) * $frequency * 0.2e-12}]]
        set signal [expr {[plain_midband] * 1e-3 / [math::complexnumbers::mod [bypass_loop $parameters $frequency]]}]
        set expected [expr {20.0 * log10($signal / [math::complexnumbers::mod $direct])}]
        check_near [model_rejection $path $frequency] $expected 0.05 \
            "rejection at [format %g $frequency] Hz, expected [format %.2f $expected] dB"
    }
}

case model_known_mirror_rejection {
    # current drawn from mirror by the bias ripple and the mirror's ground admittance, against the fold's signal current
    set parameters [plain_parameters]
    dict set parameters g_mirror_ground 3e-6
    dict set parameters c_mirror_ground 0.3e-12
    dict set parameters g_ripple_slow 2e-3
    dict set parameters ripple_slow_hz 3.5e3
    dict set parameters g_ripple_fast -3e-6
    dict set parameters ripple_fast_hz 0.8e6
    set path [parameter_file mirror.txt $parameters]
    foreach frequency {100e3 1e6 10e6} {
        set slow [math::complexnumbers::/ {2e-3 0} [list 1.0 [expr {$frequency / 3.5e3}]]]
        set fast [math::complexnumbers::/ {-3e-6 0} [list 1.0 [expr {$frequency / 0.8e6}]]]
        set drawn [math::complexnumbers::+ [math::complexnumbers::+ $slow $fast] [list 3e-6 [expr {2.0 * acos(-1.0) * $frequency * 0.3e-12}]]]
        set signal [expr {0.9 / [math::complexnumbers::mod [bypass_loop $parameters $frequency]]}]
        set expected [expr {20.0 * log10($signal / [math::complexnumbers::mod $drawn])}]
        check_near [model_rejection $path $frequency] $expected 0.05 \
            "rejection at [format %g $frequency] Hz, expected [format %.2f $expected] dB"
    }
    # the slow lag with its sign turned must differ at 1 MHz, where it meets the ground admittance
    dict set parameters g_ripple_slow -2e-3
    set turned [model_rejection [parameter_file turned.txt $parameters] 1e6]
    check_true {abs($turned - $expected) > 0.3} "turned slow lag changes the 1 MHz rejection: $turned against $expected dB"
}

case model_code_steps {
    # with g_mirror at zero, the gain follows k = (52 + c) / (67 - c) exactly
    set parameters [plain_parameters]
    dict set parameters g_mirror 0
    set path [parameter_file steps.txt $parameters]
    set reference [model::gain_db [model_program] $path 8 in 500e3 1.8]
    foreach code {0 1 2 4 7 9 15} {
        set change [expr {[model::gain_db [model_program] $path $code in 500e3 1.8] - $reference}]
        set expected [expr {20.0 * log10((52.0 + $code) / (67.0 - $code) / (60.0 / 59.0))}]
        check_near $change $expected 0.005 "gain at code $code against code 8"
    }
}

case model_units_from_the_file {
    # 40 fixed fed-back units and 64 output units: k = 72/47 at code 8
    set parameters [plain_parameters]
    dict set parameters g_mirror 0
    set reference [model::gain_db [model_program] [parameter_file steps.txt $parameters] 8 in 500e3 1.8]
    dict set parameters feedback_units 40
    dict set parameters output_units 64
    set changed [model::gain_db [model_program] [parameter_file counts.txt $parameters] 8 in 500e3 1.8]
    check_near [expr {$changed - $reference}] [expr {20.0 * log10((72.0 / 47.0) / (60.0 / 59.0))}] 0.005 "gain with other fixed counts"
}

case model_part_terms {
    # a gain factor of 1.1 on the output units adds 0.83 dB, and a heavier top group moves code 8 alone
    set parameters [plain_parameters]
    dict set parameters g_mirror 0
    set path [parameter_file terms.txt $parameters]
    set nominal [model::gain_db [model_program] $path 8 in 500e3 1.8]
    dict set parameters gain_factor 1.1
    set scaled [model::gain_db [model_program] [parameter_file scaled.txt $parameters] 8 in 500e3 1.8]
    check_near [expr {$scaled - $nominal}] [expr {20.0 * log10(1.1)}] 0.005 "gain factor"
    dict set parameters gain_factor 1
    dict set parameters weight3 8.8
    set heavier [parameter_file heavier.txt $parameters]
    set expected [expr {20.0 * log10((52.0 + 8.8) / (67.8 - 8.8) / (60.0 / 59.0))}]
    check_near [expr {[model::gain_db [model_program] $heavier 8 in 500e3 1.8] - $nominal}] $expected 0.005 "top group 10% heavy"
    check_near [model::gain_db [model_program] $heavier 7 in 500e3 1.8] \
        [expr {$nominal + 20.0 * log10((59.0 / 60.8) / (60.0 / 59.0))}] 0.01 "code 7 without the top group"
}

case model_parameter_file_errors {
    set parameters [plain_parameters]
    set bad [file join $::temp_folder bad.txt]
    check_error {model::write_parameters $bad [dict remove $parameters g_out]} "*missing: g_out*" "missing name on writing"
    check_error {model::write_parameters $bad [dict remove $parameters g_tail]} "*missing: g_tail*" "missing tail term on writing"
    check_error {model::write_parameters $bad [dict replace $parameters g_out nan]} "*g_out*not a finite number*" "nan on writing"
    check_error {model::write_parameters $bad [dict replace $parameters weight2 -1]} "*weight2 must not be negative*" "negative weight on writing"
    check_error {model::write_parameters $bad [dict replace $parameters feedback_units 52.5]} "*feedback_units must be a positive whole count*" \
        "fractional unit count on writing"
    check_error {model::write_parameters $bad [dict replace $parameters switch_hz 0]} "*switch_hz must be positive*" "zero switch pole"
    check_error {model::write_parameters $bad [dict replace $parameters c_wire_mirror -1e-15]} "*c_wire_mirror must not be negative*" \
        "negative wiring"
    check_error {model::write_parameters $bad [dict replace $parameters share 1]} "*unknown model parameter: share*" "unknown name"

    set text ""
    dict for {name value} $parameters {
        append text "$name $value\n"
    }
    check_equal [dict get [model::read_parameters [temp_file good.txt $text]] c_switch] 0 "a good file reads back"
    check_error {model::read_parameters [temp_file short.txt "gm_in 0.02\n"]} "*missing*" "missing names on reading"
    check_error {model::read_parameters [temp_file twice.txt "gm_in 0.02\ngm_in 0.03\n"]} "*given twice*" "name twice"
    check_error {model::read_parameters [temp_file garbled.txt "gm_in 0.0.2\n"]} "*expected a name and a number*" "garbled value"
    check_error {model::read_parameters [temp_file no_ripple.txt [regsub -line {^g_ripple_slow .*$} $text ""]]} \
        "*missing: g_ripple_slow*" "missing ripple term on reading"
    check_error {model::read_parameters [temp_file garbled_switch.txt [regsub -line {^c_switch .*$} $text "c_switch 2e-13f"]]} \
        "*expected a name and a number*" "garbled switch capacitance on reading"
    check_error {model::read_parameters [temp_file negative.txt [regsub -line {^weight0 .*$} $text "weight0 -0.5"]]} \
        "*weight0 must not be negative*" "negative weight on reading"
    check_error {model::read_parameters [file join $::temp_folder absent.txt]} "*not found*" "absent file"
}

case model_refuses_a_bad_file {
    # the model itself stops on a file that the Tcl side never wrote
    set program [model_program]
    set good [model::read_parameters [parameter_file plain.txt [plain_parameters]]]
    set text ""
    dict for {name value} [dict remove $good tau_hold g_tail c_mirror_out] {
        append text "$name $value\n"
    }
    set rest "tau_hold 1\ng_tail 0\nc_mirror_out 0\n"
    check_true {[model::gain_db $program [temp_file complete.txt "$text$rest"] 8 in 500e3 1.8] > 20} "the complete file runs"
    check_error {model::gain_db $program [temp_file no_hold.txt "${text}g_tail 0\nc_mirror_out 0\n"] 8 in 500e3 1.8} \
        "*tau_hold missing*" "missing name"
    check_error {model::gain_db $program [temp_file no_tail.txt "${text}tau_hold 1\nc_mirror_out 0\n"] 8 in 500e3 1.8} \
        "*g_tail missing*" "missing tail term"
    check_error {model::gain_db $program [temp_file letters.txt "${text}tau_hold 1\ng_tail 0\nc_mirror_out abc\n"] 8 in 500e3 1.8} \
        "*c_mirror_out is not a number*" "letters for a value"
    check_error {model::gain_db $program [temp_file unknown.txt "$text${rest}share 1\n"] 8 in 500e3 1.8} \
        "*unknown name share*" "unknown name"
    check_error {model::gain_db $program [temp_file negative.txt [regsub -line {^weight2 .*$} "$text$rest" "weight2 -1"]] 8 in 500e3 1.8} \
        "*weight2 must not be negative*" "negative weight"
    check_error {model::gain_db $program [temp_file fraction.txt [regsub -line {^output_units .*$} "$text$rest" "output_units 51.5"]] 8 in 500e3 1.8} \
        "*output_units must be a positive whole count*" "fractional unit count"
    check_error {model::gain_db $program [temp_file no_switch.txt [regsub -line {^switch_hz .*$} "$text$rest" "switch_hz 0"]] 8 in 500e3 1.8} \
        "*switch_hz must be positive*" "zero switch pole"
    check_error {model::gain_db $program [file join $::temp_folder absent.txt] 8 in 500e3 1.8} \
        "*cannot open*" "absent file"
}

case model_fits {
    # values made from known terms must fit back, and a wrong phase must be refused
    set low [math::complexnumbers::/ {0.96 0} [list 1.0 [expr {0.5e6 / 190e6}]]]
    set high [math::complexnumbers::/ {0.96 0} [list 1.0 [expr {20e6 / 190e6}]]]
    set fit [model::fit_pole $low 0.5e6 $high 20e6]
    check_near [dict get $fit dc] 0.96 1e-9 "fold share"
    check_relative [dict get $fit pole_hz] 190e6 1e-9 "fold pole"
    check_error {model::fit_pole [math::complexnumbers::- $low] 0.5e6 $high 20e6} "*not a single lagging pole*" "inverted share"

    check_relative [model::fit_lag_time [model::lag_response 20e-6 50e3] 50e3] 20e-6 1e-9 "hold time constant"
    check_error {model::fit_lag_time {1 0.1} 50e3} "*not a lag*" "leading phase"
    check_relative [model::lag_pole_hz [math::complexnumbers::* [model::lag_response [expr {1.0 / (2 * acos(-1.0) * 80e6)}] 20e6] {0.97 0}] 20e6] \
        80e6 1e-9 "switch pole with its gain off unity"
    check_error {model::lag_pole_hz {1 0.1} 20e6} "*not a lag*" "leading switch response"

    # 1 / (j f/11 kHz (1 + j f/19 MHz)) at 500 kHz
    set x [list 0 [expr {500e3 / 11e3}]]
    set value [math::complexnumbers::/ {1 0} [math::complexnumbers::* $x [list 1 [expr {500e3 / 19e6}]]]]
    set fit [model::fit_integrator $value 500e3]
    check_relative [dict get $fit unity_hz] 11e3 1e-9 "servo unity frequency"
    check_relative [dict get $fit pole_hz] 19e6 1e-9 "servo pole"
    check_error {model::fit_integrator [model::lag_response 1e-6 500e3] 500e3} "*lags by less than 90*" "a plain lag"
    check_error {model::fit_integrator {nan 0} 500e3} "*not a finite*" "nan value"
    check_error {model::fit_integrator {1} 500e3} "*not a complex pair*" "one number"
    check_error {model::fit_lag_time {0.5 -0.1 0} 50e3} "*not a complex pair*" "three parts"
    check_error {model::fit_pole $low 0.5e6 {inf 0} 20e6} "*not a finite*" "infinite value"
    check_error {model::lag_pole_hz {0.9 -0.1x} 20e6} "*not a finite*" "garbled part"
}

case model_supply_fits {
    # a conductance with a lag, as the tail's supply current, from 50 kHz and 500 kHz
    set made [dict create conductance 1.75e-4 gate 7.9e-4 gate_hz 13.9e3]
    set fit [model::fit_conductance_and_lag [model::conductance_and_lag $made 50e3] 50e3 [model::conductance_and_lag $made 500e3] 500e3]
    check_relative [dict get $fit conductance] 1.75e-4 1e-6 "tail conductance"
    check_relative [dict get $fit gate] 7.9e-4 1e-6 "gate path"
    check_relative [dict get $fit gate_hz] 13.9e3 1e-6 "gate filter"
    # the same lag with its sign turned fits back turned, and a lead is refused
    dict set made gate -7.9e-4
    set fit [model::fit_conductance_and_lag [model::conductance_and_lag $made 50e3] 50e3 [model::conductance_and_lag $made 500e3] 500e3]
    check_relative [dict get $fit gate] -7.9e-4 1e-6 "turned gate path"
    check_error {model::fit_conductance_and_lag {1e-4 1e-4} 50e3 {1e-4 0} 500e3} "*no lag*" "a lead"

    # conductance, capacitance and two lags on the fit's own grid, over a sweep from 5 kHz to 20 MHz
    set made [dict create conductance 3.1e-6 capacitance 0.32e-12 slow 2e-3 slow_hz 3.3e3 fast -3.7e-6 fast_hz 0.79e6]
    set grid [expr {pow(3e6 / 1e3, 1.0 / 60)}]
    dict set made slow_hz [expr {1e3 * pow($grid, 10)}]
    dict set made fast_hz [expr {1e3 * pow($grid, 50)}]
    set frequencies {}
    set values {}
    for {set point 0} {$point <= 36} {incr point} {
        set frequency [expr {5e3 * pow(10.0, $point / 10.0)}]
        lappend frequencies $frequency
        lappend values [model::admittance_and_lags $made $frequency]
    }
    set fit [model::fit_admittance_and_lags $frequencies $values]
    foreach name {conductance capacitance slow slow_hz fast fast_hz} {
        check_relative [dict get $fit $name] [dict get $made $name] 1e-6 "mirror term $name"
    }
    check_true {[dict get $fit residual] < 1e-6} "no residual on made values: [dict get $fit residual]"
    # the fast lag turned round fits back turned
    dict set made fast 3.7e-6
    set turned [lmap frequency $frequencies {model::admittance_and_lags $made $frequency}]
    check_relative [dict get [model::fit_admittance_and_lags $frequencies $turned] fast] 3.7e-6 1e-6 "turned fast lag"
    # values that two lags cannot follow, too few and garbled values are refused
    set resonant [lmap frequency $frequencies {math::complexnumbers::/ {1e-4 0} [list [expr {1.0 - ($frequency / 1e5) ** 2}] [expr {0.02 * $frequency / 1e5}]]}]
    check_error {model::fit_admittance_and_lags $frequencies $resonant} "*relative rms residual*" "a sharp resonance"
    check_error {model::fit_admittance_and_lags [lrange $frequencies 0 2] [lrange $values 0 2]} "*at least 4*" "three values"
    check_error {model::fit_admittance_and_lags $frequencies [lrange $values 1 end]} "*unequal lengths*" "one value short"
    check_error {model::fit_admittance_and_lags $frequencies [lreplace $values 3 3 {nan 0}]} "*not a finite*" "nan value"
    check_equal [measure::solve_gauss {{2 1} {1 3}} {5 10}] {1.0 3.0} "two equations"
    check_error {measure::solve_gauss {{1 2} {2 4}} {3 6}} "*singular*" "dependent equations"
    check_error {measure::solve_gauss {{1 2} {2 4}} {3 7}} "*singular*" "inconsistent equations"
}

case model_code_units {
    set counts [dict create feedback 52 output 52 weights {8 4 2 1}]
    check_equal [model::code_units $counts 8] {enabled_feedback 59 held_feedback 8 enabled_output 60 held_output 7} "code 8"
    check_equal [model::code_units $counts 1] {enabled_feedback 66 held_feedback 1 enabled_output 53 held_output 14} "code 1"
    check_equal [model::code_units [dict replace $counts weights {1 2 4 8}] 8] \
        {enabled_feedback 66 held_feedback 1 enabled_output 53 held_output 14} "code 8 with the groups turned round"
    check_error {model::code_units $counts 16} "*0 to 15*" "code past 15"
    check_error {model::code_units $counts x} "*0 to 15*" "letters for a code"
}

case model_wiring_capacitance {
    set path [case_file model_capacitors.spice]
    set core [model::read_capacitors $path core]
    set block [model::read_capacitors $path block]
    check_relative [model::capacitance_at $core mirror] 533.5e-15 1e-9 "mirror of the core, both orders of a pair and a p suffix"
    check_relative [model::capacitance_at $core mirror out] 33.5e-15 1e-9 "between mirror and out"
    check_relative [model::capacitance_at $core out] 183.5e-15 1e-9 "out of the core"
    check_relative [model::capacitance_at $block mirror] 412e-15 1e-9 "mirror of the block"
    check_equal [model::capacitance_at $block in] 0.0 "a node the block lacks"
    set text [measure::read_text $path "case"]
    check_error {model::read_capacitors [temp_file garbled.spice [regsub {C2 out vss 140e-15} $text {C2 out vss 140x}]] block} \
        "*unparsed capacitor*" "garbled value"
    check_error {model::read_capacitors [temp_file short.spice [regsub {C1 mirror vss 380f} $text {C1 mirror 380f}]] block} \
        "*unparsed capacitor*" "a node missing"
    check_error {model::read_capacitors $path nokit_core} "*no subcircuit nokit_core*" "absent cell"
    check_error {model::read_capacitors [temp_file twice.spice "$text\n.subckt block a b\n.ends block\n"] block} "*defined 2 times*" \
        "cell twice"
    check_error {model::read_capacitors [file join $::temp_folder none.spice] core} "*netlist not found*" "no file"
}
