# Tone gain from the transient

source [file join [file dirname [info script]] .. lib measure.tcl]

set tone [measure::table_gain [file join $env(SIGNOFF_DIR) tone.txt] 500e3]

puts [format "output amplitude: %.4g V, source amplitude: %.4g V" [dict get $tone output] [dict get $tone source]]
puts [format "gain_db = %.4f" [dict get $tone gain_db]]
