# Trim by the production procedure at 27 C, then the held code at the corner's temperature

set root [file join [file dirname [info script]] ..]
source [file join $root lib spice.tcl]
source [file join $root trim procedure.tcl]
source [file join $root lib fresh_part.tcl]

set folder $env(SIGNOFF_DIR)
set session [fresh_part::start $folder trim]
set apply [list fresh_part::apply $session]
set measure [list fresh_part::measure $session $folder]

# trim at 27 C
set fresh_part::temperature $procedure::temperature
set result [procedure::trim $apply $measure]
if {[dict get $result status] ne "trimmed"} {
    error "part refused: [dict get $result reason]"
}
set chosen [dict get $result code]
set untrimmed [lindex [dict get $result gains] [lsearch -exact [dict get $result codes] 8]]

# held code at the corner's temperature
set fresh_part::temperature $env(SIGNOFF_TEMP)
{*}$apply $chosen
set amplitude [{*}$measure 0 [procedure::window_s] $procedure::tone_hz]
set held [measure::gain_db $amplitude $procedure::tone_v]
spice::close_session $session
puts [format "held code %d at %s C: gain %.4f dB" $chosen $fresh_part::temperature $held]
puts [format "code = %d" $chosen]
puts [format "tester_us = %.1f" [expr {[dict get $result tester_s] * 1e6}]]
puts [format "untrimmed_db = %.4f" $untrimmed]
puts [format "gain_db = %.4f" $held]
