# Tone gain from the transient

source [file join [file dirname [info script]] .. lib measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) tone.txt]]
if {[llength $columns] != 4} {
    error "tone.txt has [llength $columns] columns, expected time, out, time, squid"
}
lassign $columns time output - source
set output_amplitude [measure::tone_amplitude $time $output 500e3]
set source_amplitude [measure::tone_amplitude $time $source 500e3]

puts [format "output amplitude: %.4g V, source amplitude: %.4g V" $output_amplitude $source_amplitude]
puts [format "gain_db = %.4f" [measure::gain_db $output_amplitude $source_amplitude]]
