# Recovery from the supply step

source [file join [file dirname [info script]] .. lib measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) supply_step.txt]]
if {[llength $columns] != 2} {
    error "supply_step.txt has [llength $columns] columns, expected time and output"
}
lassign $columns times values

# settle within 1 mV of the new level
set recovery [measure::recovery_time $times $values 20e-6 1e-3]
puts [format "recovery_us = %.3f" [expr {$recovery * 1e6}]]
puts [format "final level %.4f V" [lindex $values end]]
