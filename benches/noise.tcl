# Input noise at 500 kHz, with the drawn input's gate, source and well wiring in series with the input

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib gate.tcl]
source [file join $root lib drawn.tcl]

set cell scrim_core
set input_cell scrim_input
set gate_port in
set source_port source
set folder [file normalize $env(SIGNOFF_DIR)]
set layout [file normalize [file join $root build layout $input_cell.gds]]

# start the macro with the wiring resistor in the source's lead
set deck [file join $folder noise.sp]
spice::write_deck $deck "* scrim-preamp input noise at 500 kHz" [join [list \
    "vdd vdd 0 {vdd}" \
    "vsquid squid_drive 0 dc 0 ac 1" \
    "rwiring squid_drive squid 1e-6"] \n]
set session [spice::open_session $deck [file join $folder noise.log]]
spice::run $session "option sparse\nop"

# measure the drawn wiring where the core comes from its layout
# The core's own extraction holds capacitance only, so the input's gate, source and well are single nodes there.
set netlist [measure::read_text $env(SIGNOFF_NETLIST) "netlist"]
set core [gate::subckt_lines $netlist $cell]
if {[lsearch -glob [dict get $core lines] "* $input_cell"] >= 0} {
    puts "core from its schematic, so no drawn wiring is added"
    set wiring 1e-6
} else {
    set fold [spice::macro_net $netlist xcore.fold]
    set bias [spice::values $session [list \
        source_gate {v(bypass) - v(in)} \
        source_drain "v(bypass) - v($fold)"]]
    lassign [drawn::flatten $layout $input_cell $folder flat] flat scale
    set fingers [drawn::fingers $flat $scale $netlist $cell $gate_port]
    set values [drawn::finger_values [dict get $fingers models] $folder \
        [list [dict get $bias source_gate] [dict get $bias source_drain]]]
    set style [gate::extract_style $env(SIGNOFF_RES) $env(SIGNOFF_CAP)]
    set gate_ohms [drawn::gate_ohms $flat $fingers $values $folder $style $gate_port]
    set source_ohms [drawn::source_ohms $flat $fingers $values $folder $style $source_port $gate_port]
    set wiring [expr {$gate_ohms + $source_ohms}]
    puts [format "drawn wiring in style %s: gate %.4f ohm, source and well %.4f ohm" $style $gate_ohms $source_ohms]
}

# take the noise at 500 kHz and every device's share for make noise-sources
# KLU gives wrong .noise results, so the sparse solver is forced above.
spice::run $session [join [list \
    "alter rwiring = [format %.6g $wiring]" \
    "noise v(out) vsquid lin 1 500k 500k 1" \
    "setplot noise1" \
    "print all > [file join $folder noise_sources.txt]"] \n]
set result [spice::values $session {
    en {inoise_spectrum * 1e9}
    gain {onoise_spectrum / inoise_spectrum}
}]
puts [format "noise gain at 500 kHz: %.4f" [dict get $result gain]]

# density over frequency for the datasheet
# The sweep's spectrum is the second spectrum plot, after the 500 kHz point's.
spice::run $session [join [list \
    "noise v(out) vsquid dec 10 1k 100meg" \
    "setplot noise2" \
    "let en_sweep = inoise_spectrum*1e9" \
    "wrdata [file join $folder noise_sweep.txt] en_sweep"] \n]
spice::close_session $session
puts [format "en_500k = %.6g" [dict get $result en]]
