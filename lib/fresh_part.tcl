# Trim codes on a part restarted from its operating point

source [file join [file dirname [info script]] running_part.tcl]

namespace eval fresh_part {
    # Discard the bypass transient of the tone, which starts with each run.
    variable settle_s 14e-6
    variable code 8
}

# Start ngspice on the macro with the procedure's tone, its supply steady
proc fresh_part::start {folder name} {
    set deck [file join $folder $name.sp]
    spice::write_deck $deck "scrim-preamp trim from the operating point" [format {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 sin(0 %g %g)
.save v(out)
} $procedure::tone_v $procedure::tone_hz]
    return [spice::open_session $deck [file join $folder $name.log]]
}

# Set the temperature of the next operating point
proc fresh_part::temperature {session temperature} {
    spice::run $session "option temp=$temperature"
}

# Apply a code on the trim pin drivers, which the next operating point takes up
proc fresh_part::apply {session code} {
    running_part::apply $session $code
    set ::fresh_part::code $code
}

# Run the tone from the operating point and fit the output amplitude over the window
# The settling time that the procedure asks for is a live part's, so this run keeps its own.
proc fresh_part::measure {session folder settle window frequency} {
    variable settle_s
    variable code
    set table [file join $folder tone_$code.txt]
    file delete $table
    set stop [expr {$settle_s + $window}]
    spice::run $session "tran $spice::tone_step $stop $settle_s $spice::tone_step\nwrdata $table v(out)"
    lassign [measure::read_columns $table] times values
    return [measure::tone_amplitude $times $values $frequency]
}
