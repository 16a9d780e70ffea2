# Trim codes on a part restarted from its operating point

namespace eval fresh_part {
    # Discard the bypass transient of the tone, which starts with each run.
    variable settle_s 14e-6
    variable temperature 27
}

# Start ngspice on the macro with the procedure's tone, its supply steady
proc fresh_part::start {folder name} {
    set deck [file join $folder $name.sp]
    spice::write_deck $deck "scrim-preamp trim from the operating point" [format {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 sin(0 %g %g)
} $procedure::tone_v $procedure::tone_hz]
    return [spice::open_session $deck [file join $folder $name.log]]
}

# Apply a code at the bench temperature
# reset restores the deck's temperature, so the temperature is set again after it.
proc fresh_part::apply {session code} {
    variable temperature
    spice::run $session "alterparam code=$code\nreset\noption temp=$temperature"
    set ::fresh_part::code $code
}

# Run the tone from the operating point and fit the output amplitude over the window
# The settling time that the procedure asks for is a live part's, so this run keeps its own.
proc fresh_part::measure {session folder settle window frequency} {
    variable settle_s
    variable code
    variable temperature
    set table [file join $folder tone_${code}_$temperature.txt]
    file delete $table
    set stop [expr {$settle_s + $window}]
    spice::run $session "tran 20n $stop $settle_s 20n\nwrdata $table v(out)"
    lassign [measure::read_columns $table] times values
    return [measure::tone_amplitude $times $values $frequency]
}
