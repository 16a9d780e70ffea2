# Crossover and phase margin from a loop-gain table

source [file join [file dirname [info script]] .. lib measure.tcl]

if {$argc != 1} {
    error "usage: tclsh benches/loop.tcl TABLE"
}
set columns [measure::read_columns [file join $env(SIGNOFF_DIR) [lindex $argv 0]]]
if {[llength $columns] != 3} {
    error "[lindex $argv 0] has [llength $columns] columns, expected frequency, real and imaginary parts"
}
set loop [measure::loop_margin {*}$columns]

puts [format "loop gain at the lowest frequency: %.2f dB" [dict get $loop low_gain_db]]
puts [format "crossover_khz = %.4g" [expr {[dict get $loop crossover] / 1e3}]]
puts [format "phase_margin_deg = %.2f" [dict get $loop phase_margin]]
