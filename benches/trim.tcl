# Trim by the production procedure at 27 C, then the held code at the corner's temperature

set root [file join [file dirname [info script]] ..]
source [file join $root lib spice.tcl]
source [file join $root trim procedure.tcl]
source [file join $root lib fresh_part.tcl]

set folder $env(SIGNOFF_DIR)
set session [fresh_part::start $folder trim]

# trim at 27 C on one transient from the operating point
# The codes change where the transient stops, as on a tester, so the operating point is solved once for the search.
fresh_part::temperature $session $procedure::temperature
running_part::setup [file join $folder trim_out.txt] "tran $spice::tone_step 2m 0 $spice::tone_step" 0.0 \
    $fresh_part::settle_s
set result [procedure::trim [list running_part::apply $session] [list running_part::measure $session]]
if {[dict get $result status] ne "trimmed"} {
    error "part refused: [dict get $result reason]"
}
set chosen [dict get $result code]
set untrimmed [lindex [dict get $result gains] [lsearch -exact [dict get $result codes] 8]]

# held code at the corner's temperature, from its own operating point
fresh_part::temperature $session $env(SIGNOFF_TEMP)
fresh_part::apply $session $chosen
set amplitude [fresh_part::measure $session $folder 0 [procedure::window_s] $procedure::tone_hz]
set held [measure::gain_db $amplitude $procedure::tone_v]
spice::close_session $session
puts [format "held code %d at %s C: gain %.4f dB" $chosen $env(SIGNOFF_TEMP) $held]
puts [format "code = %d" $chosen]
puts [format "tester_us = %.1f" [expr {[dict get $result tester_s] * 1e6}]]
puts [format "untrimmed_db = %.4f" $untrimmed]
puts [format "gain_db = %.4f" $held]
