# Trim search at 27 C, then the held code at the corner's temperature

set root [file join [file dirname [info script]] ..]
source [file join $root lib measure.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib trim.tcl]

set target_db 24.0
set nominal_step_db 0.28
set folder $env(SIGNOFF_DIR)
set deck [file join $folder trim.sp]
spice::write_deck $deck "scrim-preamp trim search" {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 sin(0 100u 500k)
}
set session [spice::open_session $deck [file join $folder ngspice.log]]

# Apply a code, run the tone and return its gain
# reset restores the deck's temperature, so the temperature is set again after it.
# The first 14 us are skipped because they hold the bypass transient.
proc tone_gain {session folder code temperature} {
    set table [file join $folder tone_${code}_$temperature.txt]
    file delete $table
    spice::run $session "alterparam code=$code\nreset\noption temp=$temperature\ntran 20n 30u 14u 20n\nwrdata $table v(out) v(squid)"
    return [dict get [measure::table_gain $table 500e3] gain_db]
}

# search at 27 C
proc gain_at_27 {session folder code} {
    set gain [tone_gain $session $folder $code 27]
    puts [format "27 C  code %2d  gain %.4f dB" $code $gain]
    return $gain
}
set result [trim::search [list gain_at_27 $session $folder] $target_db $nominal_step_db]
set chosen [dict get $result code]
puts "chosen code $chosen"

# held code at the corner's temperature
set held [tone_gain $session $folder $chosen $env(SIGNOFF_TEMP)]
spice::close_session $session
puts [format "held code %d at %s C" $chosen $env(SIGNOFF_TEMP)]
puts [format "gain_db = %.4f" $held]
