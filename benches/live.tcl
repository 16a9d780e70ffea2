# Trim from power-up on one live transient, against the trim testbench

set root [file join [file dirname [info script]] ..]
source [file join $root lib spice.tcl]
source [file join $root trim procedure.tcl]
source [file join $root lib fresh_part.tcl]

namespace eval live {
    # supply ramp, with the tone and iref from its end
    variable ramp_s 10e-6
}

set folder $env(SIGNOFF_DIR)

# live part, powered from 0 V with every node at 0 V
puts "live part: supply ramp of [expr {$live::ramp_s * 1e6}] us, tone from its end, procedure from there"
set deck [file join $folder live.sp]
spice::write_deck $deck "scrim-preamp trim from power-up" [format {
vdd vdd 0 pwl(0 0 %1$g {vdd})
vsquid squid 0 dc 0 sin(0 %2$g %3$g %1$g)
.save v(out)
} $live::ramp_s $procedure::tone_v $procedure::tone_hz]
set session [spice::open_session $deck [file join $folder live.log]]
spice::run $session "option temp=$procedure::temperature"
running_part::setup [file join $folder live_out.txt] "tran $spice::tone_step 2m 0 $spice::tone_step uic" $live::ramp_s
set live [procedure::trim [list running_part::apply $session] [list running_part::measure $session]]

# A refused live part has no code to compare, so the code row fails and the gain row has no figure.
if {[dict get $live status] ne "trimmed"} {
    spice::close_session $session
    puts "live part refused: [dict get $live reason]"
    puts "codes_agree = 0"
    exit 0
}
set live_code [dict get $live code]

# programmed code, read again after the last code change
set programmed_amplitude [running_part::measure $session $procedure::code_settle_s [procedure::window_s] $procedure::tone_hz]
set programmed_gain [measure::gain_db $programmed_amplitude $procedure::tone_v]
puts [format "programmed code %d read again at %.0f us: gain %.4f dB" $live_code [expr {$running_part::now_s * 1e6}] $programmed_gain]
spice::close_session $session

# the trim testbench's part, every code from its operating point
puts "trim testbench part: every code from the operating point"
set session [fresh_part::start $folder fresh]
fresh_part::temperature $session $procedure::temperature
set fresh_apply [list fresh_part::apply $session]
set fresh_measure [list fresh_part::measure $session $folder]
set fresh [procedure::trim $fresh_apply $fresh_measure]
if {[dict get $fresh status] ne "trimmed"} {
    error "trim testbench part refused: [dict get $fresh reason]"
}
set fresh_code [dict get $fresh code]
set fresh_gains [dict create]
foreach code [dict get $fresh codes] gain [dict get $fresh gains] {
    dict set fresh_gains $code $gain
}

# both codes on the trim testbench where they differ
foreach code [list $live_code $fresh_code] {
    if {![dict exists $fresh_gains $code]} {
        {*}$fresh_apply $code
        dict set fresh_gains $code [measure::gain_db [{*}$fresh_measure 0 [procedure::window_s] $procedure::tone_hz] $procedure::tone_v]
    }
}
spice::close_session $session

# live gains against the settled ones at the same codes
set settle_error 0.0
foreach code [dict get $live codes] gain [dict get $live gains] {
    if {[dict exists $fresh_gains $code]} {
        set error [expr {abs($gain - [dict get $fresh_gains $code])}]
        puts [format "code %2d  live %.4f dB  from the operating point %.4f dB  difference %.4f dB" \
            $code $gain [dict get $fresh_gains $code] $error]
        set settle_error [expr {max($settle_error, $error)}]
    }
}
set programmed_error [expr {abs($programmed_gain - [dict get $fresh_gains $live_code])}]
set settle_error [expr {max($settle_error, $programmed_error)}]
set powerup_error [expr {abs([lindex [dict get $live gains] 0] - [dict get $fresh_gains 8])}]

# codes agree, or lie either side of 24 dB on the trim testbench
set apart [expr {abs($live_code - $fresh_code)}]
set live_side [expr {[dict get $fresh_gains $live_code] - $procedure::target_db}]
set fresh_side [expr {[dict get $fresh_gains $fresh_code] - $procedure::target_db}]
set agree [expr {$apart == 0 || ($apart == 1 && $live_side * $fresh_side <= 0)}]
puts [format "live code %d, trim testbench code %d" $live_code $fresh_code]
puts [format "codes_apart = %d" $apart]
puts [format "codes_agree = %d" $agree]
puts [format "gain_db = %.4f" [dict get $live gain_db]]
puts [format "powerup_error_db = %.4f" $powerup_error]
puts [format "settle_error_db = %.4f" $settle_error]
puts [format "tester_us = %.1f" [expr {[dict get $live tester_s] * 1e6}]]
