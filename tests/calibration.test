# Calibration record cases

source [file join $root_folder trim calibration.tcl]

# Gains of a sweep made from known group weights
proc weights_sweep {weights offset} {
    set gains {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [calibration::log_k_and_slopes $weights $code] value
        lappend gains [expr {20.0 * $value / log(10.0) + $offset}]
    }
    return $gains
}

proc sweep_log {name gains} {
    set text "trim sweep\n"
    foreach gain $gains code [lsearch -all $gains *] {
        append text [format "code %2d  gain %.6f dB\n" $code $gain]
    }
    return [temp_file $name "${text}span_db = 4.3\n"]
}

case calibration_group_weights {
    set weights [calibration::group_weights [weights_sweep {8.4 3.9 2.05 0.97} 21.0]]
    foreach fitted $weights expected {8.4 3.9 2.05 0.97} group {3 2 1 0} {
        check_near $fitted $expected 1e-6 "group $group weight"
    }
    # the top and bottom groups swapped must come back swapped
    set swapped [calibration::group_weights [weights_sweep {1 4 2 8} 21.0]]
    check_near [lindex $swapped 0] 1.0 1e-6 "group 3 of a swapped array"
    check_near [lindex $swapped 3] 8.0 1e-6 "group 0 of a swapped array"
    check_error {calibration::group_weights [lrange [weights_sweep {8 4 2 1} 21.0] 0 14]} "*16 gains*" "15 gains"
    check_error {calibration::group_weights [lreplace [weights_sweep {8 4 2 1} 21.0] 3 3 nan]} "*not a finite*" "nan gain"
}

case calibration_sweep_log {
    set gains [weights_sweep {8 4 2 1} 21.0]
    set read [calibration::sweep_gains [sweep_log sweep.log $gains]]
    check_near [lindex $read 15] [lindex $gains 15] 1e-5 "code 15"
    check_near [lindex $read 0] [lindex $gains 0] 1e-5 "code 0"
    set text [measure::read_text [sweep_log full.log $gains] "log"]
    check_error {calibration::sweep_gains [temp_file missing.log [regsub -line {^code  5 .*$} $text ""]]} "*code 5 missing*" "code 5 missing"
    check_error {calibration::sweep_gains [temp_file twice.log "$text\ncode  5  gain 22.0 dB\n"]} "*given twice*" "code 5 twice"
    check_error {calibration::sweep_gains [file join $::temp_folder absent.log]} "*not found*" "absent log"
}

case calibration_mismatch_terms {
    # samples 0.2 dB above and 0.2 dB below the nominal, one with a heavy top group
    set nominal [sweep_log nominal.log [weights_sweep {8 4 2 1} 21.0]]
    set high [sweep_log high.log [weights_sweep {8.16 4 2 1} 21.2]]
    set low [sweep_log low.log [weights_sweep {7.84 4 2 1} 20.8]]
    foreach order [list [list $high $low] [list $low $high]] {
        set terms [calibration::mismatch_terms $nominal $order]
        lassign [dict get $terms offset] mean sigma
        check_near $mean 0.0 1e-3 "mean offset"
        check_true {$sigma > 0.25 && $sigma < 0.4} "offset sigma of two samples 0.4 dB apart: $sigma"
        lassign [dict get $terms weight3] mean sigma
        check_near $sigma [expr {0.02 * sqrt(2.0)}] 1e-4 "top group sigma"
        lassign [dict get $terms weight0] mean sigma
        check_near $sigma 0.0 1e-6 "bottom group sigma"
    }
}

case calibration_output_noise {
    set log [temp_file noise.log "en_500k = 1.2\nnoise gain at 500 kHz: 16\n"]
    check_relative [calibration::output_noise $log] 19.2e-9 1e-9 "1.2 nV/rtHz times 16"
    check_error {calibration::output_noise [temp_file no_gain.log "en_500k = 1.2\n"]} "*no en_500k or noise gain*" "no gain line"
    check_error {calibration::output_noise [temp_file bad.log "en_500k = x\nnoise gain at 500 kHz: 16\n"]} "*not a finite*" "garbled density"
}

case calibration_spread {
    lassign [calibration::spread {1.0 2.0 3.0 4.0}] mean sigma
    check_near $mean 2.5 1e-12 "mean"
    check_near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12 "sample sigma"
    check_error {calibration::spread {1.0}} "*at least two*" "one value"
    check_equal [calibration::inside {23.4 23.5 24.0 24.5 24.6} 23.5 24.5] 3 "band edges inside"
}
