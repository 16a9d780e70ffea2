# Tone gain against the small-signal gain, and the input range of the gain

set root [file join [file dirname [info script]] ..]
source [file join $root lib spice.tcl]
source [file join $root lib measure.tcl]
source [file join $root trim procedure.tcl]
source [file join $root lib fresh_part.tcl]

namespace eval linearity {
    # tone amplitudes of the range sweep, after the production tone
    variable amplitudes {1e-3 1.5e-3 2e-3 3e-3}

    # departure from the small-signal gain that ends the range
    variable limit_db 0.1
}

# Tone gain at one amplitude from the operating point
proc linearity::tone_gain {session folder amplitude} {
    spice::run $session [format "alter @vsquid\[sin\] = \[ 0 %g %g \]" $amplitude $procedure::tone_hz]
    set output [fresh_part::measure $session $folder 0 [procedure::window_s] $procedure::tone_hz]
    return [measure::gain_db $output $amplitude]
}

set folder $env(SIGNOFF_DIR)
set deck [file join $folder linearity.sp]
spice::write_deck $deck "scrim-preamp tone gain against the small-signal gain" [format {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 ac 1 sin(0 %g %g)
.save v(out)
} $procedure::tone_v $procedure::tone_hz]
set session [spice::open_session $deck [file join $folder ngspice.log]]

# small-signal gain at code 8
spice::run $session "ac lin 1 $procedure::tone_hz $procedure::tone_hz"
set small [dict get [spice::values $session [list small "db(v(out))"]] small]
puts [format "small-signal gain at 500 kHz: %.4f dB" $small]

# production tone, then the range sweep up to the first tone outside the limit
set amplitudes {}
set deviations {}
foreach amplitude [concat [list $procedure::tone_v] $linearity::amplitudes] {
    set gain [linearity::tone_gain $session $folder $amplitude]
    lappend amplitudes $amplitude
    lappend deviations [expr {$gain - $small}]
    puts [format "tone of %.0f uV: gain %.4f dB, %+.4f dB from the small-signal gain" [expr {$amplitude * 1e6}] $gain [lindex $deviations end]]
    if {abs([lindex $deviations end]) >= $linearity::limit_db} {
        break
    }
}
spice::close_session $session

puts [format "tone_error_db = %.4f" [expr {abs([lindex $deviations 0])}]]
puts [format "range_mv = %.3f" [expr {1e3 * [measure::linear_range $amplitudes $deviations $linearity::limit_db]}]]
