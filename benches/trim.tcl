# Trim search at 27 C, then the held code at the corner's temperature

set root [file join [file dirname [info script]] ..]
source [file join $root lib measure.tcl]
source [file join $root lib spice.tcl]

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
    lassign [measure::read_columns $table] time output - source
    return [measure::gain_db [measure::tone_amplitude $time $output 500e3] [measure::tone_amplitude $time $source 500e3]]
}

# search at 27 C
set codes {8}
set gains [list [tone_gain $session $folder 8 27]]
puts [format "27 C  code  8  gain %.4f dB" [lindex $gains 0]]
set code [expr {8 + round(($target_db - [lindex $gains 0]) / $nominal_step_db)}]
set code [expr {min(15, max(0, $code))}]

# walk until two measured neighbours bracket the target
while {1} {
    if {[lsearch -exact $codes $code] < 0} {
        lappend codes $code
        lappend gains [tone_gain $session $folder $code 27]
        puts [format "27 C  code %2d  gain %.4f dB" $code [lindex $gains end]]
    }
    set gain [lindex $gains [lsearch -exact $codes $code]]
    set next [expr {$gain < $target_db ? $code + 1 : $code - 1}]
    if {$next < 0 || $next > 15} {
        break
    }
    set index [lsearch -exact $codes $next]
    if {$index >= 0} {
        set other [lindex $gains $index]
        if {($other - $target_db) * ($gain - $target_db) <= 0} {
            break
        }
    }
    set code $next
    if {[llength $codes] > 16} {
        error "trim search did not converge"
    }
}
set chosen [lindex $codes [measure::nearest_code $gains $target_db]]
puts "chosen code $chosen"

# held code at the corner's temperature
set held [tone_gain $session $folder $chosen $env(SIGNOFF_TEMP)]
spice::close_session $session
puts [format "held code %d at %s C" $chosen $env(SIGNOFF_TEMP)]
puts [format "gain_db = %.4f" $held]
