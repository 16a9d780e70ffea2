# Production trim procedure

set procedure_root [file join [file dirname [file normalize [info script]]] ..]
source [file join $procedure_root lib measure.tcl]
source [file join $procedure_root lib trim.tcl]

namespace eval procedure {
    variable tone_hz 500e3
    # Tone of 300 uV
    # The signal path expands with the tone (0.04 dB at 1 mV and 0.5 dB at 3 mV at tt), so the tone stays where the
    # gain reads within 0.01 dB of the small-signal gain at every corner. It gives a reading a third of the noise of 100 uV.
    variable tone_v 300e-6
    variable source_ohm 10.0
    variable temperature 27
    variable target_db 24.0
    variable nominal_step_db 0.29
    variable cycles 8

    # Wait from vdd and iref in range, with the tone running, to the first capture.
    # The servo's crossover sits near 15 kHz to keep the bypass edge low, so at the start-up row's 200 us it has not yet settled the gain. After 300 us every live capture of the live testbench reads within 0.0056 dB of the same code from the operating point (live_settle row of signoff/preamp.toml, extracted macro).
    variable powerup_s 300e-6

    # Wait after a code change
    # The live testbench reads every code within 0.007 dB of its settled gain 2 us after a change, because every finger carries its current at every code.
    variable code_settle_s 2e-6

    # pin write and relay time charged to every code on a tester
    variable apply_s 1e-6

    # captures taken on the part in hand, and the analog test time so far
    variable captures 0
    variable elapsed_s 0.0
}

# Measurement window
proc procedure::window_s {} {
    variable cycles
    variable tone_hz
    return [expr {$cycles / $tone_hz}]
}

# Apply a code and return its gain in dB
# apply takes a code and measure takes the settling time, window and frequency and returns the output amplitude in volts.
# The first capture of a part waits out the power-up, every later one only the code change.
proc procedure::gain_of_code {apply measure log code} {
    variable powerup_s
    variable code_settle_s
    variable apply_s
    variable tone_hz
    variable tone_v
    variable captures
    variable elapsed_s
    set settle [expr {$captures == 0 ? $powerup_s : $code_settle_s}]
    {*}$apply $code
    set amplitude [{*}$measure $settle [window_s] $tone_hz]
    measure::require_number $amplitude "output amplitude at code $code"
    set gain [measure::gain_db $amplitude $tone_v]
    incr captures
    set elapsed_s [expr {$elapsed_s + $apply_s + $settle + [window_s]}]
    {*}$log [format "code %2d  amplitude %.5g V  gain %.4f dB" $code $amplitude $gain]
    return $gain
}

# Trim one part and program its code
# Returns the search's record (status trimmed or refused, the refusal's reason, the chosen code and the codes and
# gains measured) with the chosen code's gain and the analog test time. A measurement that gives no valid amplitude
# raises an error, because it says nothing of the part.
proc procedure::trim {apply measure {log puts}} {
    variable target_db
    variable nominal_step_db
    variable apply_s
    variable captures 0
    variable elapsed_s 0.0
    set result [trim::search [list procedure::gain_of_code $apply $measure $log] $target_db $nominal_step_db]
    set codes [dict get $result codes]
    if {[dict get $result status] eq "trimmed"} {
        set code [dict get $result code]
        {*}$apply $code
        set elapsed_s [expr {$elapsed_s + $apply_s}]
        dict set result gain_db [lindex [dict get $result gains] [lsearch -exact $codes $code]]
        {*}$log [format "chosen code %d  gain %.4f dB  codes tried %s  tester time %.0f us" \
            $code [dict get $result gain_db] $codes [expr {$elapsed_s * 1e6}]]
    } else {
        dict set result gain_db ""
        {*}$log [format "refused: %s  codes tried %s  tester time %.0f us" \
            [dict get $result reason] $codes [expr {$elapsed_s * 1e6}]]
    }
    dict set result tester_s $elapsed_s
    return $result
}
