# Production trim procedure

set procedure_root [file join [file dirname [file normalize [info script]]] ..]
source [file join $procedure_root lib measure.tcl]
source [file join $procedure_root lib trim.tcl]

namespace eval procedure {
    variable tone_hz 500e3
    variable tone_v 100e-6
    variable source_ohm 10.0
    variable temperature 27
    variable target_db 24.0
    variable nominal_step_db 0.28

    # The bypass needs 14 us after the tone and the code are applied (f_low near 80 kHz, with the hold and servo settled).
    variable settle_s 14e-6
    variable cycles 8

    # pin write and relay time charged to every code on a tester
    variable apply_s 1e-6
}

# Measurement window
proc procedure::window_s {} {
    variable cycles
    variable tone_hz
    return [expr {$cycles / $tone_hz}]
}

# Apply a code and return its gain in dB
# apply takes a code and measure takes the settling time, window and frequency and returns the output amplitude in volts.
proc procedure::gain_of_code {apply measure log code} {
    variable settle_s
    variable tone_hz
    variable tone_v
    {*}$apply $code
    set amplitude [{*}$measure $settle_s [window_s] $tone_hz]
    measure::require_number $amplitude "output amplitude at code $code"
    set gain [measure::gain_db $amplitude $tone_v]
    {*}$log [format "code %2d  amplitude %.5g V  gain %.4f dB" $code $amplitude $gain]
    return $gain
}

# Trim one part and return its code, the codes tried and the tester time
# A part is refused when its gain does not rise with the code, or when the target lies more than half a step beyond an end code.
proc procedure::trim {apply measure {log puts}} {
    variable target_db
    variable nominal_step_db
    variable settle_s
    variable apply_s
    set result [trim::search [list procedure::gain_of_code $apply $measure $log] $target_db $nominal_step_db]
    set code [dict get $result code]
    set codes [dict get $result codes]
    set gains [dict get $result gains]
    set gain [lindex $gains [lsearch -exact $codes $code]]
    set tester_s [expr {[llength $codes] * ($apply_s + $settle_s + [window_s])}]
    dict set result gain_db $gain
    dict set result tester_s $tester_s

    # refuse a part out of reach
    set reach [expr {$nominal_step_db / 2.0}]
    if {($code == 15 && $gain < $target_db - $reach) || ($code == 0 && $gain > $target_db + $reach)} {
        error [format "part cannot reach %.1f dB: %.3f dB at code %d (codes tried: %s)" \
            $target_db $gain $code $codes]
    }
    {*}$log [format "chosen code %d  gain %.4f dB  codes tried %s  tester time %.0f us" \
        $code $gain $codes [expr {$tester_s * 1e6}]]
    return $result
}
