# Band edges from the AC sweep

source [file join [file dirname [info script]] .. lib measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) ac_gain.txt]]
if {[llength $columns] != 2} {
    error "ac_gain.txt has [llength $columns] columns, expected frequency and gain"
}
set edges [measure::band_edges {*}$columns 500e3]

puts [format "gain at 500 kHz: %.3f dB" [dict get $edges reference_db]]
puts [format "f_low_khz = %.3f" [expr {[dict get $edges f_low] / 1e3}]]
puts [format "f_high_mhz = %.3f" [expr {[dict get $edges f_high] / 1e6}]]
puts [format "peak_db = %.4f" [dict get $edges peak_db]]
