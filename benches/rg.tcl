# Gate resistance of the drawn input device

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib gate.tcl]
source [file join $root lib drawn.tcl]

set cell scrim_input
set gate_port in
set folder [file normalize $env(SIGNOFF_DIR)]
set layout [file normalize [file join $root build layout $cell.gds]]

# read the fingers and check them against the extracted netlist
lassign [drawn::flatten $layout $cell $folder flat] flat scale
set netlist [measure::read_text $env(SIGNOFF_NETLIST) "extracted netlist"]
set fingers [drawn::fingers $flat $scale $netlist $cell $gate_port]

# channel at the kit's poly of the corner, wiring in the corner's own extraction style
set values [drawn::finger_values [dict get $fingers models] $folder]
set style [gate::extract_style $env(SIGNOFF_RES) $env(SIGNOFF_CAP)]
puts "gate wiring extracted in style $style"
set gate_ohm [drawn::gate_ohms $flat $fingers $values $folder $style $gate_port]
puts [format "gate_ohm = %.4f" $gate_ohm]
