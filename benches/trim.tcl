# Trim by the production procedure at 27 C, then the held code at the corner's temperature

set root [file join [file dirname [info script]] ..]
source [file join $root lib spice.tcl]
source [file join $root trim procedure.tcl]

set folder $env(SIGNOFF_DIR)
set deck [file join $folder trim.sp]
spice::write_deck $deck "scrim-preamp trim search" [format {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 sin(0 %g %g)
} $procedure::tone_v $procedure::tone_hz]
set session [spice::open_session $deck [file join $folder ngspice.log]]
set temperature $procedure::temperature

# Apply a code at the bench temperature
# reset restores the deck's temperature, so the temperature is set again after it.
proc apply_code {session code} {
    spice::run $session "alterparam code=$code\nreset\noption temp=$::temperature"
    set ::applied $code
}

# Run the tone and fit the output amplitude over the window
proc measure_amplitude {session folder settle window frequency} {
    set table [file join $folder tone_${::applied}_$::temperature.txt]
    file delete $table
    set stop [expr {$settle + $window}]
    spice::run $session "tran 20n $stop $settle 20n\nwrdata $table v(out)"
    lassign [measure::read_columns $table] times values
    return [measure::tone_amplitude $times $values $frequency]
}

# trim at 27 C
set result [procedure::trim [list apply_code $session] [list measure_amplitude $session $folder]]
set chosen [dict get $result code]
set untrimmed [lindex [dict get $result gains] [lsearch -exact [dict get $result codes] 8]]

# held code at the corner's temperature
set temperature $env(SIGNOFF_TEMP)
set held [procedure::gain_of_code [list apply_code $session] [list measure_amplitude $session $folder] puts $chosen]
spice::close_session $session
puts [format "held code %d at %s C" $chosen $temperature]
puts [format "code = %d" $chosen]
puts [format "tester_us = %.1f" [expr {[dict get $result tester_s] * 1e6}]]
puts [format "untrimmed_db = %.4f" $untrimmed]
puts [format "gain_db = %.4f" $held]
