# Trim sweep over all 16 codes

set root [file join [file dirname [info script]] ..]
source [file join $root lib measure.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib running_part.tcl]

set folder $env(SIGNOFF_DIR)
set deck [file join $folder trimsweep.sp]
spice::write_deck $deck "scrim-preamp trim sweep" {
vdd vdd 0 {vdd}
vsquid squid 0 dc 0 ac 1
.save v(out)
}
set session [spice::open_session $deck [file join $folder ngspice.log]]

# measure every code at 500 kHz
set gains {}
for {set code 0} {$code < 16} {incr code} {
    running_part::apply $session $code
    set lines [spice::run $session "ac lin 1 500k 500k\nlet gain = db(v(out))\nprint gain"]
    set found [lsearch -inline -regexp $lines {^gain\s*=}]
    if {![regexp {^gain\s*=\s*(\S+)} $found -> gain]} {
        error "no gain printed for code $code"
    }
    lappend gains $gain
    puts [format "code %2d  gain %.4f dB" $code $gain]
}
spice::close_session $session

# span and largest step
set result [measure::trim_span_step $gains]
puts [format "largest step between codes %d and %d" [dict get $result worst_code] [expr {[dict get $result worst_code] + 1}]]
puts [format "span_db = %.4f" [dict get $result span]]
puts [format "step_db = %.4f" [dict get $result step]]
