# Real-number model cases

source [file join $root_folder lib model.tcl]

# A part whose gain and edges follow from a few terms
# The servo, the hold filter and the fold, mirror and feedthrough terms are made negligible.
proc plain_parameters {} {
    return [dict create \
        gm_in 0.02 c_bypass 47e-9 esr_bypass 0 esl_bypass 1e-15 \
        share_fold 0.9 pole_fold_hz 1e12 \
        gm_unit_fb 1e-5 gm_unit_out 1e-5 g_mirror 6.7e-5 c_mirror 1e-15 tau_hold 1.0 \
        servo_unity_hz 1e-3 servo_pole_hz 1e12 gm_source 1e-4 \
        g_out 1e-3 c_out 2e-12 c_next 2e-12 g_feed 0 c_feed 0 \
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

case model_known_gain {
    # gm_in s (B + 8) gm_out / ((A + 7) gm_fb + g_mirror) / g_out at code 8, less the bypass edge at 67.7 kHz
    set path [parameter_file plain.txt [plain_parameters]]
    set f_low [expr {0.02 / (2 * acos(-1.0) * 47e-9)}]
    set expected [expr {20.0 * log10(0.02 * 0.9 * 60 * 1e-5 / (59 * 1e-5 + 6.7e-5) / 1e-3
        / sqrt(1.0 + pow($f_low / 500e3, 2)))}]
    set gain [model::gain_db [model_program] $path 8 in 500e3 1.8]
    check_near $gain $expected 0.02 "gain at 500 kHz, expected [format %.3f $expected] dB"
}

case model_known_edges {
    # f_low = gm_in / (2 pi C) and f_high = g_out / (2 pi (c_out + c_next))
    set path [parameter_file plain.txt [plain_parameters]]
    set frequencies [model::edge_frequencies]
    set edges [measure::band_edges $frequencies [model::sweep [model_program] $path 8 $frequencies 1.8] 500e3]
    set pi [expr {acos(-1.0)}]
    check_relative [dict get $edges f_low] [expr {0.02 / (2 * $pi * 47e-9)}] 0.02 "f_low near 67.7 kHz"
    check_relative [dict get $edges f_high] [expr {1e-3 / (2 * $pi * 4e-12)}] 0.02 "f_high near 39.8 MHz"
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

case model_supply_feedthrough {
    # below the out pole, vdd reaches out as g_feed / g_out, here -40 dB
    set parameters [plain_parameters]
    dict set parameters g_feed 1e-5
    set path [parameter_file feed.txt $parameters]
    check_near [model::gain_db [model_program] $path 8 vdd 1e6 1.8] -40.0 0.05 "supply to out at 1 MHz"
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
    check_error {model::write_parameters [file join $::temp_folder bad.txt] [dict remove $parameters g_out]} \
        "*missing: g_out*" "missing name on writing"
    check_error {model::write_parameters [file join $::temp_folder bad.txt] [dict replace $parameters g_out nan]} \
        "*g_out*not a finite number*" "nan on writing"
    check_error {model::read_parameters [temp_file short.txt "gm_in 0.02\n"]} "*missing*" "missing names on reading"
    check_error {model::read_parameters [temp_file twice.txt "gm_in 0.02\ngm_in 0.03\n"]} "*given twice*" "name twice"
    check_error {model::read_parameters [temp_file garbled.txt "gm_in 0.0.2\n"]} "*expected a name and a number*" "garbled value"
    check_error {model::read_parameters [file join $::temp_folder absent.txt]} "*not found*" "absent file"
}

case model_refuses_a_bad_file {
    # the model itself stops on a file that the Tcl side never wrote
    set program [model_program]
    set good [model::read_parameters [parameter_file plain.txt [plain_parameters]]]
    set text ""
    dict for {name value} [dict remove $good tau_hold] {
        append text "$name $value\n"
    }
    check_error {model::gain_db $program [temp_file no_hold.txt $text] 8 in 500e3 1.8} "*tau_hold missing*" "missing name"
    check_error {model::gain_db $program [temp_file letters.txt "${text}tau_hold abc\n"] 8 in 500e3 1.8} \
        "*tau_hold is not a number*" "letters for a value"
    check_error {model::gain_db $program [temp_file unknown.txt "${text}tau_hold 1\nshare 1\n"] 8 in 500e3 1.8} \
        "*unknown name share*" "unknown name"
    check_error {model::gain_db $program [file join $::temp_folder absent.txt] 8 in 500e3 1.8} \
        "*cannot open*" "absent file"
}

case model_fits {
    # values made from known terms must fit back, and a wrong phase must be refused
    set pi [expr {acos(-1.0)}]
    set low [complex::divide {0.96 0} [list 1.0 [expr {0.5e6 / 190e6}]]]
    set high [complex::divide {0.96 0} [list 1.0 [expr {20e6 / 190e6}]]]
    set fit [model::fit_pole $low 0.5e6 $high 20e6]
    check_near [dict get $fit dc] 0.96 1e-9 "fold share"
    check_relative [dict get $fit pole_hz] 190e6 1e-9 "fold pole"
    check_error {model::fit_pole [complex::scale $low -1] 0.5e6 $high 20e6} "*not a single lagging pole*" "inverted share"

    check_relative [model::fit_lag_time [model::lag_response 20e-6 50e3] 50e3] 20e-6 1e-9 "hold time constant"
    check_error {model::fit_lag_time {1 0.1} 50e3} "*not a lag*" "leading phase"

    # 1 / (j f/11 kHz (1 + j f/19 MHz)) at 500 kHz
    set x [list 0 [expr {500e3 / 11e3}]]
    set value [complex::divide {1 0} [complex::multiply $x [list 1 [expr {500e3 / 19e6}]]]]
    set fit [model::fit_integrator $value 500e3]
    check_relative [dict get $fit unity_hz] 11e3 1e-9 "servo unity frequency"
    check_relative [dict get $fit pole_hz] 19e6 1e-9 "servo pole"
    check_error {model::fit_integrator [model::lag_response 1e-6 500e3] 500e3} "*lags by less than 90*" "a plain lag"
    check_error {model::fit_integrator {nan 0} 500e3} "*not a finite*" "nan value"
    check_error {model::fit_integrator {1} 500e3} "*not a complex pair*" "one number"
}
