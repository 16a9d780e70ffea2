# Gate resistance of the drawn input device

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib gate.tcl]

set cell scrim_input
set gate_port in
set frequency 500e3
set slices 32
set folder [file normalize $env(SIGNOFF_DIR)]
set layout [file normalize [file join $root build layout $cell.gds]]
set magic_folder [file join $env(PDK_ROOT) sky130A libs.tech magic]

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run ngspice on a deck and return its output
# Any error line fails the bench, because ngspice goes on after many of them.
proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [measure::read_text $log "ngspice log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|error:|simulation\(s\) aborted|singular matrix} $line]} {
            error "ngspice: $line (see $log)"
        }
    }
    return $text
}

# Run a Magic script in the bench folder and return its output
proc run_magic {name lines folder magic_folder} {
    set script [file join $folder $name.tcl]
    write_file $script [join [concat $lines [list "quit -noprompt"]] \n]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile [file join $magic_folder sky130A.magicrc] \
        $script < /dev/null >& $log} message]
    cd $here
    set text [measure::read_text $log "Magic log"]
    if {$status || [regexp -line {^Error|^.*error while reading} $text]} {
        error "Magic failed on $script (see $log)"
    }
    return $text
}

# flatten the layout
if {![file isfile $layout]} {
    error "layout not found: $layout (draw it with make layout)"
}
set text [run_magic flatten [list \
    "drc off" \
    "gds read \{$layout\}" \
    "load $cell" \
    "select top cell" \
    "flatten gate_flat" \
    "load gate_flat" \
    "cd \{$folder\}" \
    "save gate_flat" \
    "puts \"gate_scale \[cif scale out\]\""] $folder $magic_folder]
if {![regexp -line {^gate_scale (\S+)} $text -> scale]} {
    error "Magic did not flatten $layout (see [file join $folder flatten.log])"
}
set flat [file join $folder gate_flat.mag]

# read the fingers from the layout
set fingers [gate::fingers [gate::read_mag $flat $scale]]
set census [dict create]
foreach finger $fingers {
    if {[gate::contacted_ends $finger] == 0} {
        error [format "the finger at (%.3f, %.3f) um has no contacted end" [dict get $finger x] [dict get $finger y]]
    }
    dict incr census "[gate::size_key [dict get $finger width] [dict get $finger length]] um,\
        contacts [join [dict get $finger contacts] { and }]"
}
set drawn [gate::census [lmap finger $fingers {list [dict get $finger width] [dict get $finger length]}]]
puts "layout $layout: [llength $fingers] fingers"
dict for {kind count} $census {
    puts "  $count of $kind"
}

# check the fingers against the extracted netlist, and take their model from it
set netlist [measure::read_text $env(SIGNOFF_NETLIST) "extracted netlist"]
set devices [gate::gate_devices $netlist $cell $gate_port]
gate::same_census $drawn "the layout" \
    [gate::census [lmap device $devices {list [dict get $device width] [dict get $device length]}]] "the netlist"
set models [dict create]
foreach device $devices {
    dict set models [gate::size_key [dict get $device width] [dict get $device length]] [dict get $device model]
}

# simulate one finger of each size at this corner, its channel as a kit poly resistor and its gate capacitance
# inverted, with drain, source and bulk at the supply
set body {}
set prints {}
set number 0
dict for {key count} $drawn {
    lassign [split $key /] width length
    set model [dict get $models $key]
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    lappend body "vfinger$number finger$number 0 dc 1" \
        "xfinger$number finger$number 0 sky130_fd_pr__res_generic_po w=$length l=$width" \
        "xdevice$number supply gate 0 supply $model w=$width l=$length nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
    lappend prints "let finger_ohm_$number = -1 / i(vfinger$number)" "print finger_ohm_$number" \
        "let finger_farad_$number = @m.xdevice$number.m$model\[cgg\]" "print finger_farad_$number"
    incr number
}
set sheet_deck [file join $folder finger.sp]
write_file $sheet_deck [join [list "* scrim-preamp gate finger at the corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" "vsupply supply 0 dc $env(SIGNOFF_VDD)" "vgate gate 0 dc 0" {*}$body \
    ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]
set output [run_ngspice $sheet_deck [file join $folder finger.log]]
set finger_ohms [dict create]
set finger_farads [dict create]
set number 0
dict for {key count} $drawn {
    lassign [split $key /] width length
    set ohms [gate::printed_value $output finger_ohm_$number]
    set farads [gate::printed_value $output finger_farad_$number]
    puts [format "poly of a %s um finger: %.2f ohm, %.3f ohm per square; gate %.4g pF" $key $ohms \
        [expr {$ohms * $length / $width}] [expr {$farads * 1e12}]]
    dict set finger_ohms $key $ohms
    dict set finger_farads $key $farads
    incr number
}

# extract the gate wiring in the corner's own style, each gate turned into a channel body
# Wiring capacitance is left out, so that the real part is the resistance that the gate capacitance sees.
set style [gate::extract_style $env(SIGNOFF_RES) $env(SIGNOFF_CAP)]
write_file [file join $folder gate_channels.mag] [gate::channel_layout [measure::read_text $flat "flat layout"]]
set text [run_magic extract [list \
    "drc off" \
    "cd \{$folder\}" \
    "load gate_channels" \
    "select top cell" \
    "extract style $style" \
    "extract do local" \
    "extract no capacitance" \
    "extract no coupling" \
    "extract no adjust" \
    "port makeall" \
    "extract all" \
    "extresist simplify off" \
    "extresist threshold 0" \
    "extresist tolerance 1e-6" \
    "extresist include $gate_port" \
    "extresist all" \
    "ext2spice lvs" \
    "ext2spice hierarchy off" \
    "ext2spice subcircuit top on" \
    "ext2spice cthresh infinite" \
    "ext2spice extresist on" \
    "ext2spice -o gate_channels.spice"] $folder $magic_folder]
if {![regexp -line {^Extraction style is now "([^"]*)"} $text -> chosen] || $chosen ne $style} {
    error "Magic did not take extraction style $style (see [file join $folder extract.log])"
}
puts "gate wiring extracted in style $style"
set elements [gate::net_elements [measure::read_text [file join $folder gate_channels.spice] "gate extraction"] \
    gate_channels $gate_port]
gate::same_census $drawn "the layout" [gate::census [lmap channel [dict get $elements channels] \
    {list [dict get $channel width] [dict get $channel length]}]] "the gate extraction"
set gate_netlist [file join $folder ${cell}_gate.spice]
write_file $gate_netlist [gate::network $elements $finger_ohms $finger_farads $slices ${cell}_gate $gate_port channel]
puts "gate network: [llength [dict get $elements resistors]] wiring resistors and [llength [dict get $elements channels]]\
    channels of $slices slices"

# take the real part of the gate impedance
set deck [file join $folder rg.sp]
write_file $deck [join [list "* scrim-preamp gate resistance" \
    ".include \"$gate_netlist\"" \
    "xgate in 0 ${cell}_gate" \
    "vin in 0 dc 0 ac 1" \
    ".control" "set num_threads=1" \
    "ac lin 1 $frequency $frequency" \
    "let gate_real = real(-1 / i(vin))" \
    "let gate_imaginary = imag(-1 / i(vin))" \
    "print gate_real gate_imaginary" \
    ".endc" ".end"] \n]
set output [run_ngspice $deck [file join $folder rg.log]]
set gate_ohm [gate::printed_value $output gate_real]
set reactance [gate::printed_value $output gate_imaginary]
puts [format "gate reactance at %g Hz: %.4g ohm" $frequency $reactance]
if {$gate_ohm <= 0 || $reactance >= 0} {
    error "gate impedance $gate_ohm, $reactance ohm is not a resistance in series with a capacitance"
}
puts [format "gate_ohm = %.4f" $gate_ohm]
