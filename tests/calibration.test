# Calibration record cases

source [file join $root_folder trim calibration.tcl]

set calibration_counts [calibration::unit_counts]

# Gains of a sweep made from known group weights
proc calibration_sweep {weights offset} {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [calibration::log_k_and_slopes $::calibration_counts $weights $code] value
        lappend gains [expr {20.0 * $value / log(10.0) + $offset}]
    }
    return $gains
}

proc calibration_sweep_text {gains} {
    set text ""
    foreach gain $gains code [lsearch -all $gains *] {
        append text [format "code %2d  gain %.6f dB\n" $code $gain]
    }
    return "${text}span_db = 4.3\n"
}

proc calibration_sweep_log {name gains} {
    return [temp_file $name [calibration_sweep_text $gains]]
}

# Write a run folder holding one file
proc calibration_run {folder name file text} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $file] w]
    puts -nonewline $channel $text
    close $channel
}

# Stand-in of the trim procedure with its interface: a fixed list of codes, each captured once
proc calibration_standin {codes chosen status apply measure {log puts}} {
    set gains {}
    set settle 200e-6
    foreach code $codes {
        {*}$apply $code
        lappend gains [measure::gain_db [{*}$measure $settle 16e-6 500e3] $procedure::tone_v]
        set settle 2e-6
    }
    set result [dict create status $status reason "" code "" gain_db "" codes $codes gains $gains tester_s 250e-6]
    if {$status eq "trimmed"} {
        {*}$apply $chosen
        dict set result code $chosen
        dict set result gain_db [lindex $gains [lsearch -exact $codes $chosen]]
    } else {
        dict set result reason "trim step from code 8 to code 7 is +0.010 dB, expected -0.290 dB"
    }
    return $result
}

# A corner run of the model part of the model cases, at three temperatures
proc calibration_model_run {} {
    set base [plain_parameters]
    dict set base g_mirror 0
    set cold $base
    dict set cold gain_factor 1.05
    set hot $base
    dict set hot gain_factor 0.9
    return [dict create name tt counts $::calibration_counts supply 1.8 \
        bases [dict create 27 $base 0 $cold 85 $hot] noise {density 0 pole 0 tester 0}]
}

proc calibration_quiet_terms {} {
    set terms {}
    foreach temperature {27 0 85} {
        dict set terms $temperature {gain_db 0 error3 0 error2 0 error1 0 error0 0}
    }
    return $terms
}

case calibration_group_weights {
    set weights [calibration::group_weights $::calibration_counts [calibration_sweep {8.4 3.9 2.05 0.97} 21.0]]
    foreach fitted $weights expected {8.4 3.9 2.05 0.97} group {3 2 1 0} {
        check_near $fitted $expected 1e-6 "group $group weight"
    }
    # the top and bottom groups swapped must come back swapped
    set swapped [calibration::group_weights $::calibration_counts [calibration_sweep {1 4 2 8} 21.0]]
    check_near [lindex $swapped 0] 1.0 1e-6 "group 3 of a swapped array"
    check_near [lindex $swapped 3] 8.0 1e-6 "group 0 of a swapped array"
    check_equal [dict get $::calibration_counts weights] {8 4 2 1} "groups of the load cell"
    check_error {calibration::group_weights $::calibration_counts [lrange [calibration_sweep {8 4 2 1} 21.0] 0 14]} "*16 gains*" "15 gains"
    check_error {calibration::group_weights $::calibration_counts [lreplace [calibration_sweep {8 4 2 1} 21.0] 3 3 nan]} "*not a finite*" "nan gain"
}

case calibration_least_squares {
    # x1 = 1, x2 = 2 and x1 + x2 = 4 give 4/3 and 7/3
    lassign [calibration::least_squares {{1 0 1} {0 1 2} {1 1 4}}] first second
    check_near $first [expr {4.0 / 3.0}] 1e-12 "first term of three equations"
    check_near $second [expr {7.0 / 3.0}] 1e-12 "second term of three equations"
    lassign [calibration::least_squares {{2 1 5} {1 3 10}}] first second
    check_near $first 1.0 1e-12 "first term of two exact equations"
    check_near $second 3.0 1e-12 "second term of two exact equations"
    check_error {calibration::least_squares {{1 2 3} {2 4 6} {3 6 9}}} "*singular*" "dependent columns"
    check_error {calibration::least_squares {{1 0 1} {2 0 2} {3 0 4}}} "*singular*" "a zero column"
}

case calibration_sweep_log {
    set gains [calibration_sweep {8 4 2 1} 21.0]
    set read [calibration::sweep_gains [calibration_sweep_log sweep.log $gains]]
    check_near [lindex $read 15] [lindex $gains 15] 1e-5 "code 15"
    check_near [lindex $read 0] [lindex $gains 0] 1e-5 "code 0"
    set text [calibration_sweep_text $gains]
    check_error {calibration::sweep_gains [temp_file missing.log [regsub -line {^code  5 .*$} $text ""]]} "*code 5 missing*" "code 5 missing"
    check_error {calibration::sweep_gains [temp_file twice.log "$text\ncode  5  gain 22.0 dB\n"]} "*given twice*" "code 5 twice"
    check_error {calibration::sweep_gains [temp_file garbled.log [string map {"code  5  gain 2" "code  5  gain x"} $text]]} "*not a finite*" "garbled gain"
    check_error {calibration::sweep_gains [file join $::temp_folder absent.log]} "*not found*" "absent log"
}

case calibration_sample_terms {
    # a 2% heavy top group and 0.2 dB more gain: the weights explain 0.022 dB of the code 8 offset
    set nominal [calibration_sweep {8 4 2 1} 21.0]
    set terms [calibration::sample_terms $::calibration_counts $nominal [calibration_sweep {8.16 4 2 1} 21.2]]
    set output [expr {[dict get $::calibration_counts output] + 8.0}]
    check_near [dict get $terms gain_db] 0.2 1e-4 "gain factor term"
    check_near [dict get $terms offset_db] [expr {0.2 + 20.0 * log10(($output + 0.16) / $output)}] 1e-4 "code 8 offset"
    check_near [dict get $terms error3] 0.02 1e-6 "top group error"
    check_near [dict get $terms error0] 0.0 1e-6 "bottom group error"

    # a light bottom group and less gain
    set terms [calibration::sample_terms $::calibration_counts $nominal [calibration_sweep {8 4 2 0.9} 20.9]]
    check_near [dict get $terms gain_db] -0.1 1e-4 "gain factor term of a low part"
    check_near [dict get $terms error0] -0.1 1e-6 "bottom group error"
}

case calibration_read_mismatch {
    # ten samples whose gain term steps by 0.02 dB, the same at every temperature but 85 C, where it doubles
    set folder [file join $::temp_folder mismatch]
    file delete -force $folder
    foreach temperature {27 0 85} {
        set scale [expr {$temperature == 85 ? 2.0 : 1.0}]
        calibration_run $folder tt_temp_$temperature.0 command.log [calibration_sweep_text [calibration_sweep {8 4 2 1} 21.0]]
        for {set sample 1} {$sample <= 10} {incr sample} {
            set offset [expr {21.0 + $scale * 0.02 * ($sample - 5.5)}]
            calibration_run $folder tt_temp_$temperature.0_sample_$sample command.log \
                [calibration_sweep_text [calibration_sweep {8 4 2 1} $offset]]
        }
    }
    set mismatch [calibration::read_mismatch $::calibration_counts $folder {27 0 85}]
    check_equal [dict get $mismatch numbers] {1 2 3 4 5 6 7 8 9 10} "sample numbers in order"
    check_equal [llength [lindex [dict get $mismatch vectors] 0]] 15 "five terms at three temperatures"
    set sigma27 [lindex [calibration::spread [calibration::term_values $mismatch {27 0 85} 27 gain_db]] 1]
    set sigma85 [lindex [calibration::spread [calibration::term_values $mismatch {27 0 85} 85 gain_db]] 1]
    check_near $sigma27 [expr {0.02 * sqrt(55.0 / 6.0)}] 1e-4 "gain term sigma at 27 C"
    check_near [expr {$sigma85 / $sigma27}] 2.0 1e-3 "85 C against 27 C"
    check_near [lindex [dict get $mismatch offsets 85] 9] [expr {0.18 + 0.0}] 1e-4 "code 8 offset of sample 10 at 85 C"

    # a sample missing at one temperature, a garbled log, too few samples
    file delete -force [file join $folder tt_temp_0.0_sample_4]
    check_error {calibration::read_mismatch $::calibration_counts $folder {27 0 85}} "*differ*" "sample missing at 0 C"
    calibration_run $folder tt_temp_0.0_sample_4 command.log "code 0 gain x dB\n"
    check_error {calibration::read_mismatch $::calibration_counts $folder {27 0 85}} "*not a finite*" "garbled sample log"
    foreach temperature {27 0 85} {
        file delete -force [file join $folder tt_temp_$temperature.0_sample_10]
    }
    check_error {calibration::read_mismatch $::calibration_counts $folder {27 0 85}} "*at least 10*" "nine samples"
    check_error {calibration::read_mismatch $::calibration_counts [file join $folder absent] {27}} "*at least 10*" "no run"
}

case calibration_draw {
    # two samples: the first term has a sigma of sqrt(2) and the second is ten times the first
    expr {srand(7)}
    set first {}
    for {set draw 0} {$draw < 2000} {incr draw} {
        lassign [calibration::draw {{1.0 10.0} {-1.0 -10.0}}] value other
        lappend first $value
        if {abs($other - 10.0 * $value) > 1e-9} {
            error "second term $other is not ten times $value"
        }
    }
    lassign [calibration::spread $first] mean sigma
    check_near $mean 0.0 0.1 "mean of the draws"
    check_relative $sigma [expr {sqrt(2.0)}] 0.1 "sigma of the draws"

    # the same seed gives the same part
    expr {srand(3)}
    set once [calibration::draw {{1 2} {3 5} {0 1}}]
    expr {srand(3)}
    check_equal [calibration::draw {{1 2} {3 5} {0 1}}] $once "fixed seed"
    check_error {calibration::draw {{1 2}}} "*two samples*" "one sample"
    check_error {calibration::draw {{1 2} {3}}} "*unequal length*" "ragged samples"
    check_error {calibration::draw {{1 2} {3 nan}}} "*not a finite*" "nan term"
}

case calibration_normal_deviates {
    # random-normal must follow srand, and 4000 deviates must have a mean near 0 and a sigma near 1
    expr {srand(11)}
    set deviates [math::statistics::random-normal 0.0 1.0 4000]
    expr {srand(11)}
    check_equal [math::statistics::random-normal 0.0 1.0 4000] $deviates "same seed, same deviates"
    check_true {[math::statistics::random-normal 0.0 1.0 4000] ne $deviates} "next deviates differ"
    lassign [calibration::spread $deviates] mean sigma
    check_near $mean 0.0 0.05 "mean of the deviates"
    check_relative $sigma 1.0 0.05 "sigma of the deviates"
}

case calibration_part_parameters {
    set terms [calibration::part_terms [lrepeat 15 0.0] {27 0 85}]
    check_equal [dict keys $terms] {27 0 85} "temperatures in order"
    set vector [concat {0 0 0 0 0} {0.8279 0.1 0 0 -0.2} {0 0 0 0 0}]
    set terms [dict get [calibration::part_terms $vector {27 0 85}] 0]
    set base [dict create gm_in 0.02 gain_factor 1.0 weight3 8 weight2 4 weight1 2 weight0 1 later_name 5]
    set part [calibration::part_parameters $::calibration_counts $base $terms]
    check_near [dict get $part gain_factor] 1.1 1e-4 "0.8279 dB as a gain factor"
    check_near [dict get $part weight3] 8.8 1e-9 "top group 10% heavy"
    check_near [dict get $part weight0] 0.8 1e-9 "bottom group 20% light"
    check_equal [dict get $part later_name] 5 "other parameters pass through"
    check_equal [dict get $part gm_in] 0.02 "gm_in passes through"
    check_error {calibration::part_terms [lrepeat 14 0.0] {27 0 85}} "*15 terms*" "short vector"
}

case calibration_intervals {
    lassign [calibration::spread {1.0 2.0 3.0 4.0}] mean sigma
    check_near $mean 2.5 1e-12 "mean"
    check_near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12 "sample sigma"
    check_error {calibration::spread {1.0}} "*at least two*" "one value"
    check_error {calibration::spread {}} "*at least two*" "no value"
    check_error {calibration::spread {1.0 2.0 x}} "*not a finite*" "text value"
    check_error {calibration::spread {1.0 inf}} "*not a finite*" "infinite value"

    # chi-square quantiles of 19 degrees of freedom at 97.5% and 2.5%
    check_relative [calibration::chi_square_quantile 19 1.959964] 32.852 0.003 "upper quantile"
    check_relative [calibration::chi_square_quantile 19 -1.959964] 8.907 0.005 "lower quantile"
    lassign [calibration::sigma_interval 0.2 20] lower upper
    check_relative $lower [expr {0.2 * 0.7605}] 0.005 "lower bound of a sigma from 20 values"
    check_relative $upper [expr {0.2 * 1.4605}] 0.005 "upper bound of a sigma from 20 values"
    lassign [calibration::sigma_interval 0.1 1001] lower upper
    check_true {$lower > 0.0955 && $lower < 0.096 && $upper > 0.1043 && $upper < 0.1048} "sigma from 1001 values: $lower to $upper"
    check_error {calibration::sigma_interval 0.1 1} "*at least two*" "one value"
    check_error {calibration::sigma_interval x 20} "*not a finite*" "garbled sigma"

    # Wilson intervals
    lassign [calibration::yield_interval 950 1000] lower upper
    check_near $lower 0.93469 2e-4 "lower bound of 95%"
    check_near $upper 0.96187 2e-4 "upper bound of 95%"
    lassign [calibration::yield_interval 400 400] lower upper
    check_near $lower [expr {400.0 / (400.0 + 1.959964 ** 2)}] 1e-5 "every part passed"
    check_near $upper 1.0 1e-12 "upper bound at 100%"
    lassign [calibration::yield_interval 0 20] lower upper
    check_near $lower 0.0 1e-12 "no part passed"
    check_error {calibration::yield_interval 21 20} "*passed parts*" "more passed than parts"
    check_error {calibration::yield_interval 5 0} "*passed parts*" "no parts"
    check_error {calibration::yield_interval 5.5 20} "*passed parts*" "half a part"
    check_equal [calibration::inside {23.4 23.5 24.0 24.5 24.6} 23.5 24.5] 3 "band edges inside"
}

case calibration_extreme {
    foreach pairs {{tt 0.99 ss 0.95} {ss 0.95 tt 0.99}} {
        check_equal [calibration::extreme $pairs lowest] {ss 0.95} "lowest of $pairs"
        check_equal [calibration::extreme $pairs highest] {tt 0.99} "highest of $pairs"
    }
    check_equal [calibration::extreme {a 1 b 1} lowest] {a 1} "first on a tie"
    check_equal [calibration::extreme {a -0.5 b -0.2} lowest] {a -0.5} "negative values"
    check_error {calibration::extreme {a 1 b} lowest} "*pairs*" "odd list"
    check_error {calibration::extreme {a 1 b x} lowest} "*not a finite*" "garbled value"
    check_error {calibration::extreme {a 1} worst} "*lowest or highest*" "unknown choice"
    check_equal [calibration::and_list {0 27 85}] "0, 27 and 85" "temperatures as words"
}

case calibration_capture_sigma {
    # white to Nyquist at 16 MS/s: 10 nV/rtHz over 8 MHz is 28.3 uV a sample, 2.5 uV over 256 samples
    check_relative [calibration::capture_sigma 10e-9 0 16e6 500e3 16e-6 0] 2.5e-6 1e-6 "white noise"

    # a pole far above the rate: the whole pi/2 of its bandwidth aliases into the capture
    check_relative [calibration::capture_sigma 10e-9 1e9 16e6 500e3 16e-6 0] \
        [expr {sqrt(2.0 / 256 * 1e-16 * acos(-1.0) / 2.0 * 1e9)}] 1e-6 "aliased pole"

    # a pole at 1 MHz: about the density at 500 kHz, 0.8 times the white density squared, over the window
    check_relative [calibration::capture_sigma 10e-9 1e6 16e6 500e3 16e-6 0] [expr {sqrt(0.8e-16 / 16e-6)}] 0.03 "pole at 1 MHz"

    # the tester's white noise alone, 60 uV a sample over 1600 samples
    check_relative [calibration::capture_sigma 0 0 100e6 500e3 16e-6 60e-6] [expr {60e-6 * sqrt(2.0 / 1600)}] 1e-6 "tester noise"
    check_relative [calibration::sigma_db 16e-6 1.6e-3] 0.08686 1e-3 "1% of the amplitude in dB"
    check_error {calibration::capture_sigma 10e-9 -1 16e6 500e3 16e-6 0} "*negative*" "negative pole"
    check_error {calibration::capture_sigma 10e-9 0 0 500e3 16e-6 0} "*positive rate*" "no rate"
    check_error {calibration::capture_sigma nan 0 16e6 500e3 16e-6 0} "*not a finite*" "nan density"
}

case calibration_capture_noise {
    # the spread of 60 captures of the model part against the predicted sigma, for each noise shape
    set path [temp_file calibration_plain.txt ""]
    model::write_parameters $path [plain_parameters]
    set program [model_program]
    foreach {label density pole samples tester} {
        "pole far above 16 MS/s" 20e-9 1e9 32 0
        "pole at 1 MHz" 200e-9 1e6 32 0
        "white to Nyquist" 100e-9 0 32 0
        "tester at 100 MS/s" 0 0 200 400e-6
    } {
        set amplitudes {}
        for {set seed 1} {$seed <= 60} {incr seed} {
            lappend amplitudes [model::tone $program $path 8 in 500e3 100e-6 20e-6 16e-6 1.8 $density $seed $pole $tester $samples]
        }
        set predicted [calibration::capture_sigma $density $pole [expr {500e3 * $samples}] 500e3 16e-6 $tester]
        check_relative [lindex [calibration::spread $amplitudes] 1] $predicted 0.3 "$label, predicted [format %.3g $predicted] V"
    }
    check_error {model::tone $program $path 8 in 500e3 100e-6 20e-6 16e-6 1.8 20e-9 1 -5} "*must not be negative*" "negative pole"
}

case calibration_noise_log {
    set noise [calibration::noise_figures [temp_file noise.log "en_500k = 1.2\nnoise gain at 500 kHz: 16\n"]]
    check_relative [dict get $noise output] 19.2e-9 1e-9 "1.2 nV/rtHz times 16"
    check_relative [dict get $noise input] 1.2e-9 1e-9 "input density"
    check_error {calibration::noise_figures [temp_file no_gain.log "en_500k = 1.2\n"]} "*no en_500k or noise gain*" "no gain line"
    check_error {calibration::noise_figures [temp_file bad.log "en_500k = x\nnoise gain at 500 kHz: 16\n"]} "*not a finite*" "garbled density"
    check_error {calibration::noise_figures [temp_file negative.log "en_500k = 1.2\nnoise gain at 500 kHz: -16\n"]} "*positive*" "negative gain"

    set log [temp_file model.log "model_f_high_mhz = 42.3\ntransistor_f_high_mhz = 40.617\n"]
    check_near [calibration::log_figure $log transistor_f_high_mhz] 40.617 1e-9 "upper edge"
    check_error {calibration::log_figure $log gain_error_db} "*no single*" "missing figure"
    check_error {calibration::log_figure [temp_file twice.log "gain_error_db = 0.1\ngain_error_db = 0.2\n"] gain_error_db} "*no single*" "figure twice"
    check_error {calibration::log_figure [temp_file garbled.log "gain_error_db = 0.1.2\n"] gain_error_db} "*not a finite*" "garbled figure"
}

case calibration_run_folders {
    set folder [file join $::temp_folder runs]
    file delete -force $folder
    calibration_run $folder ss_temp_27.0 cells.spice "* The cells\n* scrim_core, extracted by Magic\n.subckt x\n* scrim_bias\n"
    calibration_run $folder ss_temp_0.0_sample_3 cells.spice ""
    check_equal [file tail [calibration::run_folder $folder ss 27]] ss_temp_27.0 "run at 27 C"
    check_equal [file tail [calibration::run_folder $folder ss 0 3]] ss_temp_0.0_sample_3 "sample run"
    check_error {calibration::run_folder $folder ss 85} "*no single run of ss at 85 C*" "missing run"
    file mkdir [file join $folder ss_temp_27]
    check_error {calibration::run_folder $folder ss 27} "*no single run*" "two folders for one run"
    set sources [calibration::netlist_sources [file join $folder ss_temp_27.0]]
    check_equal [dict get $sources extracted] scrim_core "extracted cell"
    check_equal [dict get $sources schematic] scrim_bias "schematic cell"
    check_error {calibration::netlist_sources [file join $folder ss_temp_0.0_sample_3]} "*names no cell*" "empty netlist"
}

case calibration_corners {
    set corners [calibration::read_corners [list [case_file calibration_corners.toml]]]
    check_equal [lmap corner $corners {dict get $corner name}] {tt ss ss_hot ss_low_passives} "corners in order"
    check_equal [dict get [lindex $corners 0] res] typical "passives of tt"
    set runs [calibration::corner_runs $corners]
    check_equal [lmap run $runs {dict get $run name}] {tt ss ss_low_passives} "runs"
    check_equal [dict get [lindex $runs 1] covers] {ss ss_hot} "ss_hot shares the ss run"
    check_equal [dict get [lindex $runs 2] covers] {ss_low_passives} "other passives need their own run"
    check_error {calibration::read_corners [list [case_file calibration_corners_garbled.toml]]} "*unreadable corner line*" "garbled vdd"
    check_error {calibration::read_corners [list [temp_file nameless.toml "\[\[corner\]\]\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"]]} "*no name*" "nameless corner"
    check_error {calibration::read_corners [list [temp_file none.toml "\[\[spec\]\]\nname = \"gain\"\n"]]} "*no \\\[\\\[corner*" "no corner"
    check_error {calibration::read_corners [list [file join $::temp_folder absent.toml]]} "*not found*" "absent file"
}

case calibration_run_part {
    # the stand-in measures codes 8 and 7 and keeps 7; the cold and hot bases scale the gain by 1.05 and 0.9
    set program [model_program]
    set folder [file join $::temp_folder part]
    file mkdir $folder
    set run [calibration_model_run]
    set part [dict create index 4 seed 100 terms [calibration_quiet_terms]]
    set calibration::trim_command {calibration_standin {8 7} 7 trimmed}
    set record [calibration::run_part $program $folder $part $run {27 0 85}]
    check_equal [dict get $record status] trimmed "status"
    check_equal [dict get $record code] 7 "chosen code"
    check_near [dict get $record tester_us] 250.0 1e-9 "test time"
    set expected [expr {20.0 * log10((52.0 + 7) / (67.0 - 7) / (60.0 / 59.0))}]
    check_near [expr {[dict get $record after_27] - [dict get $record before_db]}] $expected 0.005 "code 7 against code 8"
    check_near [expr {[dict get $record after_0] - [dict get $record after_27]}] [expr {20.0 * log10(1.05)}] 0.005 "held at 0 C"
    check_near [expr {[dict get $record after_85] - [dict get $record after_27]}] [expr {20.0 * log10(0.9)}] 0.005 "held at 85 C"
    check_near [dict get $record reading_db] 0.0 0.002 "noise-free reading"

    # a capture settles for the model's own settling even where the procedure asks for 2 us
    calibration::apply_code 8
    set path [file join $folder part_27.txt]
    set short [calibration::capture $program $path 1.8 {density 0 pole 0 tester 0} 2e-6 16e-6 500e3]
    set long [calibration::capture $program $path 1.8 {density 0 pole 0 tester 0} 100e-6 16e-6 500e3]
    check_near $short $long 1e-12 "2 us settling stretched to the model's"

    # a refused part has no gain after trim, and a part without code 8 stops the run
    set calibration::trim_command {calibration_standin {8 7} 7 refused}
    set record [calibration::run_part $program $folder $part $run {27 0 85}]
    check_equal [dict get $record status] refused "refused status"
    check_true {[string match "*expected -0.290 dB" [dict get $record reason]]} "reason kept"
    check_equal [dict get $record after_85] "" "no gain after trim"
    set calibration::trim_command {calibration_standin {7 6} 7 trimmed}
    check_error {calibration::run_part $program $folder $part $run {27 0 85}} "*did not measure code 8*" "no code 8"

    # the production procedure on the same part, with the budgeted noise
    set calibration::trim_command procedure::trim
    dict set run noise {density 19e-9 pole 40e6 tester 60e-6}
    set record [calibration::run_part $program $folder $part $run {27 0 85}]
    set calibration::trim_command procedure::trim
    check_equal [dict get $record status] trimmed "procedure status"
    check_true {abs([dict get $record after_27] - 24.0) < 0.2} "trimmed gain [dict get $record after_27] dB"
    check_true {abs([dict get $record reading_db]) < 0.15} "noisy reading within 5 sigma: [dict get $record reading_db] dB"
}

case calibration_run_summary {
    set records {}
    foreach {index status after27 after0 after85} {
        1 trimmed 24.0 23.9 24.1
        2 trimmed 24.1 24.5 23.8
        3 trimmed 23.8 23.49 23.7
        4 refused "" "" ""
    } {
        lappend records [dict create run tt index $index status $status reason "" code 7 codes {8 7} tester_us 300 \
            before_db 24.1 reading_db 0.0 after_27 $after27 after_0 $after0 after_85 $after85]
    }
    set summary [calibration::run_summary $records {27 0 85} 23.5 24.5]
    check_equal [dict get $summary count] 4 "parts"
    check_equal [dict get $summary trimmed] 3 "trimmed parts"
    check_equal [dict get $summary passed] 2 "23.49 dB at 0 C fails, 24.5 dB passes"
    check_equal [llength [dict get $summary refused]] 1 "refused parts"
    check_near [dict get $summary after 0 min] 23.49 1e-12 "lowest at 0 C"
    check_near [dict get $summary after 0 max] 24.5 1e-12 "highest at 0 C"
    check_near [dict get $summary after 27 mean] 23.9667 1e-4 "mean at 27 C"
    check_equal [dict get $summary chosen] {7 3} "chosen codes"
    check_equal [dict get $summary passed_at 0] 2 "inside at 0 C"
    check_equal [dict get $summary passed_at 85] 3 "inside at 85 C"
    check_error {calibration::run_summary [lrange $records 2 3] {27 0 85} 23.5 24.5} "*fewer than two*" "one trimmed part"
}

case calibration_workers {
    set good [temp_file good_worker.tcl "puts {worker line}\n"]
    set bad [temp_file bad_worker.tcl "puts {partial}\nexit 3\n"]
    calibration::run_workers [list [list [info nameofexecutable] $good] [list [info nameofexecutable] $good]]
    check_passed
    check_error {calibration::run_workers [list [list [info nameofexecutable] $good] [list [info nameofexecutable] $bad]]} \
        "*worker failed*" "a worker exits with 3"
}

case calibration_refusal_interval {
    # 0 of 2000 refused: the upper bound is z^2 / (n + z^2)
    lassign [calibration::refusal_interval 0 2000] lower upper
    check_near $lower 0.0 1e-12 "no refusal"
    check_near $upper [expr {1.959964 ** 2 / (2000 + 1.959964 ** 2)}] 1e-6 "upper bound of 0 in 2000"
    check_true {$upper < 0.003} "below 0.3% with 2000 parts"
    lassign [calibration::refusal_interval 50 1000] lower upper
    check_near $lower [expr {1.0 - 0.96187}] 2e-4 "lower bound of 5% in 1000"
    check_near $upper [expr {1.0 - 0.93469}] 2e-4 "upper bound of 5% in 1000"
    check_error {calibration::refusal_interval 21 20} "*passed parts*" "more refused than parts"
    check_error {calibration::refusal_interval x 20} "*" "garbled count"
}

# A record of one part for the choice of the worst run
proc worst_record {run status} {
    return [dict create run $run status $status]
}

case calibration_worst_run {
    set noisy {density 30e-9 pole 40e6 tester 60e-6}
    set quiet {density 10e-9 pole 40e6 tester 60e-6}
    set run_data [dict create tt [dict create noise $quiet] ss [dict create noise $noisy]]
    set records [list [worst_record tt refused] [worst_record tt trimmed] [worst_record ss trimmed]]
    check_equal [calibration::worst_run {tt ss} $records $run_data] tt "more refusals, though quieter"
    check_equal [calibration::worst_run {ss tt} $records $run_data] tt "same in the other order"
    set records [list [worst_record tt trimmed] [worst_record ss trimmed]]
    check_equal [calibration::worst_run {tt ss} $records $run_data] ss "a tie goes to the noisier capture"
    check_equal [calibration::worst_run {ss tt} $records $run_data] ss "same in the other order"
    check_error {calibration::worst_run {} $records $run_data} "*no corner run*" "no run"
    check_error {calibration::worst_run {ff} $records $run_data} "*" "a run without noise figures"
}

case calibration_draw_parts {
    set vectors [lrepeat 3 [lrepeat 15 0.0]]
    lset vectors 1 [lrepeat 15 0.01]
    set mismatch [dict create vectors $vectors]
    expr {srand(7)}
    set first [calibration::draw_parts tt 0 1 3 $mismatch]
    expr {srand(7)}
    set again [calibration::draw_parts tt 0 1 3 $mismatch]
    check_equal $first $again "the same seed draws the same parts"
    check_equal [lmap part $first {dict get $part index}] {1 2 3} "indices"
    check_equal [dict get [lindex $first 2] seed] 10000300 "seed of part 3 of the first run"
    set more [calibration::draw_parts ss 1 401 402 $mismatch]
    check_equal [dict get [lindex $more 1] seed] 20040200 "seed of part 402 of the second run"
    check_true {[dict get [lindex $first 0] terms] ne [dict get [lindex $first 1] terms]} "each part draws its own terms"
}
