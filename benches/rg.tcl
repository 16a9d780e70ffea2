# Gate resistance of the drawn input device

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib gate.tcl]

set cell scrim_input
set gate_port in
set frequency 500e3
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

# Flatten the layout in Magic
proc flatten_layout {layout cell folder magic_folder} {
    if {![file isfile $layout]} {
        error "layout not found: $layout (draw it with make layout)"
    }
    set script [file join $folder flatten.tcl]
    write_file $script [join [list \
        "gds read \{$layout\}" \
        "load $cell" \
        "select top cell" \
        "flatten gate_flat" \
        "load gate_flat" \
        "cd \{$folder\}" \
        "save gate_flat" \
        "puts \"gate_scale \[cif scale out\]\"" \
        "quit -noprompt"] \n]
    set log [file join $folder flatten.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile [file join $magic_folder sky130A.magicrc] \
        $script < /dev/null >& $log} message]
    cd $here
    set text [measure::read_text $log "ngspice log"]
    if {$status || ![regexp -line {^gate_scale (\S+)} $text -> scale]} {
        error "Magic did not flatten $layout (see $log)"
    }
    return [list [file join $folder gate_flat.mag] $scale]
}

# read the fingers from the layout
lassign [flatten_layout $layout $cell $folder $magic_folder] flat scale
set fingers [gate::fingers [gate::read_mag $flat $scale]]
set sizes [dict create]
set census [dict create]
foreach finger $fingers {
    set key [gate::size_key [dict get $finger width] [dict get $finger length]]
    dict set sizes $key [list [dict get $finger width] [dict get $finger length]]
    dict incr census "$key um, contacts [join [dict get $finger contacts] { and }]"
}
puts "layout $layout: [llength $fingers] fingers"
dict for {kind count} $census {
    puts "  $count of $kind"
}

# simulate each finger's channel as a kit poly resistor at this corner
set body {}
set prints {}
set number 0
dict for {key size} $sizes {
    lassign $size width length
    lappend body "vfinger$number finger$number 0 dc 1" \
        "xfinger$number finger$number 0 sky130_fd_pr__res_generic_po w=$length l=$width"
    lappend prints "let finger_ohm_$number = -1 / i(vfinger$number)" "print finger_ohm_$number"
    incr number
}
set sheet_deck [file join $folder sheet.sp]
write_file $sheet_deck [join [list "* scrim-preamp gate poly at the corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" {*}$body \
    ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]
set output [run_ngspice $sheet_deck [file join $folder sheet.log]]
set finger_ohms [dict create]
set number 0
dict for {key size} $sizes {
    lassign $size width length
    set ohms [gate::printed_value $output finger_ohm_$number]
    puts [format "poly of a %s um finger: %.2f ohm, %.3f ohm per square" $key $ohms [expr {$ohms * $length / $width}]]
    dict set finger_ohms $key $ohms
    incr number
}

# add each finger's distributed channel to the extracted netlist
set magic_sheet [gate::magic_poly_sheet [file join $magic_folder sky130A.tech]]
set netlist [measure::read_text $env(SIGNOFF_NETLIST) "extracted netlist"]
set gate_netlist [file join $folder ${cell}_gate.spice]
write_file $gate_netlist [gate::add_channel $netlist $cell $gate_port $fingers $finger_ohms $magic_sheet]

# take the real part of the gate impedance
# Source and drain both sit at the supply, so the channel is inverted and takes the gate current evenly without DC.
set deck [file join $folder rg.sp]
write_file $deck [join [list "* scrim-preamp gate resistance" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"$env(SIGNOFF_NETLIST)\"" \
    ".include \"$gate_netlist\"" \
    "xinput fold in source vss ${cell}_gate" \
    "vsource source 0 dc $env(SIGNOFF_VDD)" \
    "vfold fold 0 dc $env(SIGNOFF_VDD)" \
    "vvss vss 0 dc 0" \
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
