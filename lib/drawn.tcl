# Wiring of the drawn input device

namespace eval drawn {
    variable slices 32
    variable frequency 500e3
    variable strip 0.29
}

proc drawn::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run ngspice on a deck and return its output
# Any error line fails the bench, because ngspice goes on after many of them.
proc drawn::run_ngspice {deck log} {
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

# Run a Magic script in a folder and return its output
proc drawn::run_magic {name lines folder} {
    global env
    set rc_file [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $folder $name.tcl]
    write_file $script [join [concat $lines [list "quit -noprompt"]] \n]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc_file $script < /dev/null >& $log} message]
    cd $here
    set text [measure::read_text $log "Magic log"]
    if {$status || [regexp -line {^Error|error while reading} $text]} {
        error "Magic failed on $script (see $log)"
    }
    return $text
}

# Flatten a drawn cell into NAME.mag in the folder and return its path and scale
proc drawn::flatten {layout cell folder name} {
    if {![file isfile $layout]} {
        error "layout not found: $layout (draw it with make layout)"
    }
    set text [run_magic flatten [list \
        "drc off" \
        "gds read \{$layout\}" \
        "load $cell" \
        "select top cell" \
        "flatten $name" \
        "load $name" \
        "cd \{$folder\}" \
        "save $name" \
        "puts \"flat_scale \[cif scale out\]\""] $folder]
    if {![regexp -line {^flat_scale (\S+)} $text -> scale]} {
        error "Magic did not flatten $layout (see [file join $folder flatten.log])"
    }
    return [list [file join $folder $name.mag] $scale]
}

# Fingers of the flat layout, checked to be contacted and to match the netlist's devices on the gate port
# Returns a dict: drawn, the finger count of each size, and models, the transistor model of each size.
proc drawn::fingers {flat scale netlist cell gate_port} {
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
    puts "layout: [llength $fingers] fingers"
    dict for {kind count} $census {
        puts "  $count of $kind"
    }
    set devices [gate::gate_devices $netlist $cell $gate_port]
    gate::same_census $drawn "the layout" \
        [gate::census [lmap device $devices {list [dict get $device width] [dict get $device length]}]] "the netlist"
    set models [dict create]
    foreach device $devices {
        dict set models [gate::size_key [dict get $device width] [dict get $device length]] [dict get $device model]
    }
    return [dict create drawn $drawn models $models]
}

# Simulate one finger of each size at the corner and return a dict for each size key
# Each entry holds ohms, the channel as a kit poly resistor, and farads, the gate capacitance with the channel
# inverted. With bias {source_gate source_drain} in V it also holds gm, gmbs and gds at that point.
proc drawn::finger_values {sizes folder {bias {}}} {
    global env
    variable strip
    set body [list "vsupply supply 0 dc $env(SIGNOFF_VDD)" "vgate gate 0 dc 0"]
    set prints {}
    if {$bias ne ""} {
        lassign $bias source_gate source_drain
        lappend body "vsource bias_source 0 dc $source_gate" "vdrain bias_drain 0 dc [expr {$source_gate - $source_drain}]"
    }
    set number 0
    dict for {key model} $sizes {
        lassign [split $key /] width length
        set area [expr {$width * $strip}]
        set perimeter [expr {2 * ($width + $strip)}]
        set geometry "w=$width l=$length nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        lappend body "vfinger$number finger$number 0 dc 1" \
            "xfinger$number finger$number 0 sky130_fd_pr__res_generic_po w=$length l=$width" \
            "xinverted$number supply gate supply supply $model $geometry"
        lappend prints "let finger_ohm_$number = -1 / i(vfinger$number)" "print finger_ohm_$number" \
            "let finger_farad_$number = @m.xinverted$number.m$model\[cgg\]" "print finger_farad_$number"
        if {$bias ne ""} {
            lappend body "xbiased$number bias_drain gate bias_source bias_source $model $geometry"
            foreach part {gm gmbs gds} {
                lappend prints "let finger_${part}_$number = @m.xbiased$number.m$model\[$part\]" "print finger_${part}_$number"
            }
        }
        incr number
    }
    set deck [file join $folder finger.sp]
    write_file $deck [join [list "* scrim-preamp input finger at the corner" \
        ".include \"$env(SIGNOFF_HEADER)\"" {*}$body \
        ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]
    set output [run_ngspice $deck [file join $folder finger.log]]
    set values [dict create]
    set number 0
    dict for {key model} $sizes {
        lassign [split $key /] width length
        set entry [dict create ohms [gate::printed_value $output finger_ohm_$number] \
            farads [gate::printed_value $output finger_farad_$number]]
        if {$bias ne ""} {
            foreach part {gm gmbs gds} {
                dict set entry $part [gate::printed_value $output finger_${part}_$number]
            }
        }
        puts [format "poly of a %s um finger: %.2f ohm, %.3f ohm per square; gate %.4g pF" $key [dict get $entry ohms] \
            [expr {[dict get $entry ohms] * $length / $width}] [expr {[dict get $entry farads] * 1e12}]]
        dict set values $key $entry
        incr number
    }
    return $values
}

# Extract the resistance of one net of a flat layout in the corner's own style, without capacitance
# The kit's Magic technology gives the wiring, contact and poly resistance of each corner in a variant of its style.
proc drawn::extract_net {mag folder style net} {
    set name [file rootname [file tail $mag]]
    set text [run_magic extract_$name [list \
        "drc off" \
        "cd \{$folder\}" \
        "load $name" \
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
        "extresist include $net" \
        "extresist all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh infinite" \
        "ext2spice extresist on" \
        "ext2spice -o $name.spice"] $folder]
    if {![regexp -line {^Extraction style is now "([^"]*)"} $text -> chosen] || $chosen ne $style} {
        error "Magic did not take extraction style $style (see [file join $folder extract_$name.log])"
    }
    return [measure::read_text [file join $folder $name.spice] "extraction of $name"]
}

# Gate resistance of the flat layout, the real part of its gate impedance at 500 kHz
proc drawn::gate_ohms {flat fingers values folder style gate_port} {
    variable slices
    variable frequency
    set bodies [file join $folder gate_channels.mag]
    write_file $bodies [gate::channel_layout [measure::read_text $flat "flat layout"]]
    set elements [gate::net_elements [extract_net $bodies $folder $style $gate_port] gate_channels $gate_port]
    gate::same_census [dict get $fingers drawn] "the layout" [gate::census [lmap channel [dict get $elements channels] \
        {list [dict get $channel width] [dict get $channel length]}]] "the gate extraction"
    set ohms [dict map {key entry} $values {dict get $entry ohms}]
    set farads [dict map {key entry} $values {dict get $entry farads}]
    set network [file join $folder gate_network.spice]
    write_file $network [gate::network $elements $ohms $farads $slices gate_network $gate_port channel]
    puts "gate network: [llength [dict get $elements resistors]] wiring resistors and\
        [llength [dict get $elements channels]] channels of $slices slices"

    set deck [file join $folder gate.sp]
    write_file $deck [join [list "* scrim-preamp gate resistance" \
        ".include \"$network\"" \
        "xgate $gate_port 0 gate_network" \
        "vgate $gate_port 0 dc 0 ac 1" \
        ".control" "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let gate_real = real(-1 / i(vgate))" \
        "let gate_imaginary = imag(-1 / i(vgate))" \
        "print gate_real gate_imaginary" \
        ".endc" ".end"] \n]
    set output [run_ngspice $deck [file join $folder gate.log]]
    set real [gate::printed_value $output gate_real]
    set reactance [gate::printed_value $output gate_imaginary]
    puts [format "gate reactance at %g Hz: %.4g ohm" $frequency $reactance]
    if {$real <= 0 || $reactance >= 0} {
        error "gate impedance $real, $reactance ohm is not a resistance in series with a capacitance"
    }
    return $real
}

# Source resistance of the flat layout, the resistance in series with the input that gives the noise of the
# source and well networks, from the fingers' gm, gmbs and gds at the operating point
proc drawn::source_ohms {flat fingers values folder style source_port gate_port} {
    set elements [gate::source_elements [extract_net $flat $folder $style $source_port] \
        [file rootname [file tail $flat]] $source_port $gate_port]
    gate::same_census [dict get $fingers drawn] "the layout" [gate::census [lmap device [dict get $elements devices] \
        {list [dict get $device width] [dict get $device length]}]] "the source extraction"
    set deck [file join $folder source.sp]
    write_file $deck [join [gate::injection_deck $elements $values $source_port] \n]
    set output [run_ngspice $deck [file join $folder source.log]]
    set ohms [expr {-[gate::printed_value $output weighted_drop]}]
    puts [format "source and well network: %d resistors, %.4f ohm" [llength [dict get $elements resistors]] $ohms]
    if {$ohms <= 0} {
        error "the source network gives $ohms ohm"
    }
    return $ohms
}
