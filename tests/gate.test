# Gate resistance cases

source [file join $root_folder lib gate.tcl]
source [file join $root_folder lib drawn.tcl]

# Database units of the test layouts, 200 to the um as Magic writes sky130A
set mag_scale 0.005

# Write a flat Magic layout from a dict of layer and rectangles in database units
proc mag_file {name layers} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer rects} $layers {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join $rect { }]\n"
        }
    }
    append text "<< end >>\n"
    return [temp_file $name $text]
}

proc layout_fingers {name layers} {
    return [gate::fingers [gate::read_mag [mag_file $name $layers] $::mag_scale]]
}

# A vertical finger of 12/0.5 with one contact below and two above
set vertical_finger {
    pmos {{0 0 100 2400}}
    pdiff {{-100 0 0 2400} {100 0 200 2400}}
    poly {{0 -200 100 0} {0 2400 100 2600}}
    polycont {{16 -150 84 -116} {16 2440 84 2474} {16 2520 84 2554}}
}

# read_mag

case read_mag_known_layout {
    set layers [gate::read_mag [mag_file vertical.mag $::vertical_finger] $::mag_scale]
    check_equal [llength [dict get $layers polycont]] 3 "contact rectangles"
    check_equal [llength [dict get $layers pdiff]] 2 "diffusion rectangles"
    lassign [lindex [dict get $layers pmos] 0] x1 y1 x2 y2
    check_near $x2 0.5 1e-12 "gate edge in um"
    check_near $y2 12.0 1e-12 "gate top in um"
}

case read_mag_bad_input {
    check_error {gate::read_mag [file join $::temp_folder absent.mag] 0.005} "*not found*" "missing file"
    check_error {gate::read_mag [temp_file text.mag "hello\n<< end >>\n"] 0.005} "*not a Magic layout*" "not a layout"
    check_error {gate::read_mag [temp_file short.mag "magic\n<< poly >>\nrect 0 0 10\n<< end >>\n"] 0.005} \
        "*line 3*3 fields*" "three fields"
    check_error {gate::read_mag [temp_file letter.mag "magic\n<< poly >>\nrect 0 0 1O 10\n<< end >>\n"] 0.005} \
        "*line 3*not an integer*1O*" "letter in a number"
    check_error {gate::read_mag [temp_file cut.mag "magic\n<< poly >>\nrect 0 0 10 10\n"] 0.005} \
        "*ends before*" "truncated"
    check_error {gate::read_mag [temp_file nested.mag "magic\nuse row row_0\n<< end >>\n"] 0.005} \
        "*subcell*" "hierarchy"
    check_error {gate::read_mag [mag_file scale.mag $::vertical_finger] 0} "*positive*" "zero scale"
    check_error {gate::read_mag [mag_file scale.mag $::vertical_finger] nan} "*not a finite number*" "nan scale"
}

# fingers

case fingers_vertical_ends_apart {
    set fingers [layout_fingers vertical.mag $::vertical_finger]
    check_equal [llength $fingers] 1 "finger count"
    set finger [lindex $fingers 0]
    check_near [dict get $finger width] 12.0 1e-9 "width along the poly"
    check_near [dict get $finger length] 0.5 1e-9 "length across the poly"
    check_equal [dict get $finger contacts] {1 2} "one contact below, two above"
    check_equal [gate::contacted_ends $finger] 2 "contacted ends"
}

case fingers_horizontal_one_end {
    set fingers [layout_fingers horizontal.mag {
        nmos {{0 0 2400 100}}
        poly {{-200 0 0 100} {2400 0 2600 100}}
        polycont {{2450 16 2484 84}}
    }]
    set finger [lindex $fingers 0]
    check_near [dict get $finger width] 12.0 1e-9 "width"
    check_near [dict get $finger length] 0.5 1e-9 "length"
    check_equal [dict get $finger contacts] {0 1} "contact on the right only"
    check_equal [gate::contacted_ends $finger] 1 "contacted ends"
}

case fingers_share_a_poly_bar {
    set fingers [layout_fingers bar.mag {
        pmos {{0 0 100 2400} {200 0 300 2400}}
        poly {{0 -40 100 0} {200 -40 300 0} {0 2400 100 2500} {200 2400 300 2500} {0 2500 600 2600}}
        polycont {{520 2520 580 2580}}
    }]
    check_equal [llength $fingers] 2 "finger count"
    foreach finger $fingers {
        check_equal [dict get $finger contacts] {0 1} "far contact on the bar reaches the top end"
    }
    check_near [dict get [lindex $fingers 1] x] 1.25 1e-9 "second finger's centre"
}

case fingers_gate_in_two_tiles {
    set fingers [layout_fingers tiles.mag {
        pmos {{0 0 100 1200} {0 1200 100 2400}}
        poly {{0 -200 100 0} {0 2400 100 2600}}
        polycont {{16 -150 84 -116} {16 2440 84 2474}}
    }]
    check_equal [llength $fingers] 1 "one finger"
    check_near [dict get [lindex $fingers 0] width] 12.0 1e-9 "width over both tiles"
}

case fingers_bad_layout {
    check_error {layout_fingers none.mag {poly {{0 0 100 100}}}} "*no transistor gate*" "no gate"
    check_error {layout_fingers bent.mag {
        pmos {{0 0 100 2400} {100 0 300 100}}
        poly {{0 -200 100 0} {0 2400 100 2600}}
    }} "*not a rectangle*" "L-shaped gate"
    check_error {layout_fingers stub.mag {
        pmos {{0 0 100 2400}}
        poly {{0 2400 100 2600}}
        polycont {{16 2440 84 2474}}
    }} "*poly on its top*two opposite ends*" "poly at one side only"
}

case fingers_count_cuts_of_an_area {
    set fingers [layout_fingers array.mag {
        pmos {{0 0 200 4800}}
        poly {{0 -200 200 0} {0 4800 200 5000}}
        polycont {{16 -170 50 0} {16 4830 118 5000}}
    }]
    check_equal [dict get [lindex $fingers 0] contacts] {3 6} "0.17 by 0.85 um holds three cuts, 0.51 by 0.85 um six"
    check_equal [gate::cuts 0.17 0.17] 1 "one cut"
    check_equal [gate::cuts 0.84 0.17] 2 "two cuts across a 1 um poly"
    check_equal [gate::cuts 0.1 0.1] 1 "a small area still counts"
}

# extract_style

case extract_style_known_corners {
    check_equal [gate::extract_style typ typ] "ngspice()" "typical"
    check_equal [gate::extract_style high high] "ngspice(hrhc)" "slow corner"
    check_equal [gate::extract_style low low] "ngspice(lrlc)" "fast corner"
    check_equal [gate::extract_style high low] "ngspice(hrlc)" "high resistance, low capacitance"
}

case extract_style_bad_input {
    check_error {gate::extract_style typ high} "*one end typical*" "typical resistance with high capacitance"
    check_error {gate::extract_style hi high} "*no extraction style*" "garbled resistance end"
    check_error {gate::extract_style high ""} "*no extraction style*" "missing capacitance end"
}

# channel_layout

case channel_layout_turns_gates_into_bodies {
    set text [measure::read_text [mag_file two_types.mag {
        pmos {{0 0 100 2400}}
        poly {{0 -200 100 0} {0 2400 100 2600}}
        nmos {{500 0 600 2400}}
    }] "test layout"]
    set path [temp_file bodies.mag [gate::channel_layout $text]]
    set layers [gate::read_mag $path $::mag_scale]
    check_equal [lsort [dict keys $layers]] {poly rmp} "gate layers gone, poly kept"
    check_equal [llength [dict get $layers rmp]] 2 "both gates in one body layer"
    check_near [lindex [dict get $layers rmp] 1 3] 12.0 1e-9 "second body's top in um"
    check_equal [llength [lsearch -all [split [gate::channel_layout $text] \n] "<< rmp >>"]] 1 "one body section"
}

case channel_layout_bad_input {
    check_error {gate::channel_layout "magic\n<< poly >>\nrect 0 0 1 1\n<< end >>"} "*no transistor gate*" "no gate"
    check_error {gate::channel_layout "magic\n<< rmp >>\nrect 0 0 1 1\n<< pmos >>\nrect 2 0 3 1\n<< end >>"} \
        "*already holds poly resistor*" "resistor bodies already there"
    check_error {gate::channel_layout "hello\n<< pmos >>\nrect 0 0 1 1\n<< end >>"} "*not a Magic layout*" "not a layout"
    check_error {gate::channel_layout "magic\n<< pmos >>\nrect 0 0 1 1\n"} "*before << end >>*" "truncated"
    check_error {gate::channel_layout "magic\n<< pmos >>\nrect 0 0 1\n<< end >>"} "*unexpected line*" "short rect"
}

# census and same_census

case census_counts_sizes {
    set counts [gate::census {{12 0.5} {12.0 0.50} {24 1}}]
    check_equal [dict get $counts 12.000/0.500] 2 "same size written twice"
    check_equal [dict get $counts 24.000/1.000] 1 "other size"
    gate::same_census $counts layout [gate::census {{24 1} {12 0.5} {12 0.5}}] netlist
    check_passed
}

case same_census_mismatch {
    check_error {gate::same_census [gate::census {{12 0.5} {12 0.5}}] "the layout" [gate::census {{12 0.5}}] "the netlist"} \
        "the layout holds 2 gate fingers of 12.000/0.500 um, the netlist 1" "count differs"
    check_error {gate::same_census [gate::census {{12 0.5}}] "the layout" [gate::census {{12 1}}] "the netlist"} \
        "*0*" "size missing on one side"
}

# gate_devices

proc netlist_text {name} {
    set channel [open [case_file $name] r]
    set text [read $channel]
    close $channel
    return $text
}

case gate_devices_on_the_port {
    set devices [gate::gate_devices [netlist_text gate_netlist.spice] dut g]
    check_equal [llength $devices] 2 "two fingers on g, the other device left out"
    check_equal [dict get [lindex $devices 1] model] sky130_fd_pr__pfet_01v8 "model"
    check_near [dict get [lindex $devices 1] length] 0.5 1e-12 "length of the joined line"
}

case gate_devices_bad_input {
    set text [netlist_text gate_netlist.spice]
    check_error {gate::gate_devices $text dut in} "*no MOSFET*gate on in*" "wrong port"
    check_error {gate::gate_devices $text other g} "*no subcircuit other*" "wrong cell"
    check_error {gate::gate_devices [string map {".ends dut" ""} $text] dut g} "*no .ends*" "truncated netlist"
    check_error {gate::gate_devices [string map {"pfet_01v8 w=12 l=0.5" "pfet_01v8 w=12"} $text] dut g} \
        "*X1 has no l*" "device without a length"
}

# net_elements

case net_elements_known_extraction {
    set elements [gate::net_elements [netlist_text gate_channels.spice] gate_channels g]
    check_equal [lmap resistor [dict get $elements resistors] {lindex $resistor 0}] {R0 R1 R2 R3} "gate net's resistors"
    set channels [dict get $elements channels]
    check_equal [llength $channels] 2 "channel bodies"
    check_equal [dict get [lindex $channels 0] nodes] {g.t1 g.t2} "both ends on the gate net"
    check_equal [dict get [lindex $channels 1] nodes] {g.t3 {}} "uncontacted end left open"
    check_near [dict get [lindex $channels 1] width] 12.0 1e-12 "finger width from the body's length"
    check_near [dict get [lindex $channels 1] length] 0.5 1e-12 "finger length from the body's width"
}

case net_elements_bad_input {
    set text [netlist_text gate_channels.spice]
    check_error {gate::net_elements $text gate_channels in} "*no port in*" "wrong port"
    check_error {gate::net_elements [string map {"R4 s s.n1" "R4 g.n1 s.n1"} $text] gate_channels g} \
        "*R4 joins g to another net*" "gate shorted to source"
    check_error {gate::net_elements [string map {"R3 g g.t3 60" "R3 g g.t3 6O"} $text] gate_channels g} \
        "*not a finite number*" "garbled resistance"
    check_error {gate::net_elements [string map {"X0 g.t1 g.t2" "X0 s.n1 g.t2"} $text] gate_channels g} \
        "*X0 joins g to net s*" "body reaching another net"
    check_error {gate::net_elements [string map {"X1 g.t3" "X1 a_1_2#"} $text] gate_channels g} \
        "*X1 reaches g at neither end*" "floating body"
    check_error {gate::net_elements [string map {"R4 s s.n1 0.1" "X9 d g.n1 s b sky130_fd_pr__pfet_01v8 w=12 l=0.5"} $text] \
        gate_channels g} "*X9 is still a transistor*" "gate left as a transistor"
    check_error {gate::net_elements [string map {"w=0.5 l=12" "w=0.5"} $text] gate_channels g} "*X0 has no l*" \
        "body without a length"
    check_error {gate::net_elements [string map {"X0 " "* X0 " "X1 " "* X1 "} $text] gate_channels g} \
        "*no channel body*" "no body"
}

# network

proc known_network {slices} {
    set elements [gate::net_elements [netlist_text gate_channels.spice] gate_channels g]
    return [split [gate::network $elements {12.000/0.500 1200.0} {12.000/0.500 1e-13} $slices dut_gate g channel] \n]
}

case network_known_ladder {
    set lines [known_network 4]
    check_equal [lindex $lines 0] ".subckt dut_gate g channel" "ports"
    check_equal [lindex $lines end] ".ends dut_gate" "end"
    check_true {[lsearch -exact $lines "R1 g.n1 g.t1 40"] >= 0} "wiring kept"
    check_true {[lsearch -exact $lines "Rchannel_0_0 g.t1 channel_0_0 150"] >= 0} "half a segment at the first end"
    check_true {[lsearch -exact $lines "Rchannel_0_1 channel_0_0 channel_0_1 300"] >= 0} "a whole segment between slices"
    check_true {[lsearch -exact $lines "Rchannel_0_4 channel_0_3 g.t2 150"] >= 0} "half a segment at the other end"
    check_true {[lsearch -exact $lines "Cchannel_0_2 channel_0_2 channel 2.5e-14"] >= 0} "a quarter of the gate"
    check_true {[lsearch -exact $lines "Rchannel_1_4 channel_1_3 channel_1_to 150"] >= 0} "open end on a node of its own"
    set total 0.0
    foreach line [lsearch -all -inline -glob $lines "Rchannel_0_*"] {
        set total [expr {$total + [lindex $line 3]}]
    }
    check_near $total 1200.0 1e-9 "segments add up to the finger"
    check_equal [llength [lsearch -all -glob [known_network 32] "Cchannel_1_*"]] 32 "slices of the second finger"
}

case network_bad_input {
    set elements [gate::net_elements [netlist_text gate_channels.spice] gate_channels g]
    set ohms {12.000/0.500 1200.0}
    set farads {12.000/0.500 1e-13}
    check_error {gate::network $elements $ohms $farads 0 dut g channel} "*positive integer*" "no slices"
    check_error {gate::network $elements {12.000/1.000 1200.0} $farads 4 dut g channel} \
        "*no finger resistance for 12.000/0.500*" "resistance of another size"
    check_error {gate::network $elements $ohms {} 4 dut g channel} "*no finger capacitance*" "no capacitance"
    check_error {gate::network $elements {12.000/0.500 -1200} $farads 4 dut g channel} "*-1200*" "negative channel"
    check_error {gate::network $elements $ohms {12.000/0.500 nan} 4 dut g channel} "*not a finite number*" "nan capacitance"
    dict set elements resistors [list {R0 g g.n1 -180}]
    check_error {gate::network $elements $ohms $farads 4 dut g channel} "*R0 of the extraction is -180 ohm*" \
        "negative wiring resistor"
}

# source_elements and injection_deck

case source_elements_known_extraction {
    set elements [gate::source_elements [netlist_text gate_source.spice] flat source in]
    check_equal [lmap resistor [dict get $elements resistors] {lindex $resistor 0}] {R0 R1 R2 R3 R4} "source net's resistors"
    set devices [dict get $elements devices]
    check_equal [llength $devices] 2 "fingers on the gate net, the other device left out"
    check_equal [dict get [lindex $devices 0] source] source.t1 "source terminal of a finger"
    check_equal [dict get [lindex $devices 1] source] source.t3 "drain-side terminal of a flipped finger"
    check_equal [dict get [lindex $devices 1] bulk] source.t4 "bulk on the well"
    check_near [dict get [lindex $devices 1] width] 24.0 1e-12 "width"
}

case source_elements_bad_input {
    set text [netlist_text gate_source.spice]
    check_error {gate::source_elements $text flat bypass in} "*no port bypass*" "wrong port"
    check_error {gate::source_elements $text flat source g} "*no MOSFET*gate on g*" "wrong gate port"
    check_error {gate::source_elements [string map {"X0 fold in" "X0 source.t9 in"} $text] flat source in} \
        "*X0 has 2 ends on source*" "finger with both ends on the source"
    check_error {gate::source_elements [string map {"source.t4 sky130" "vss sky130"} $text] flat source in} \
        "*X1 has its bulk on vss*" "well off the source"
    check_error {gate::source_elements [string map {"R5 fold.n1 fold" "R5 fold.n1 source"} $text] flat source in} \
        "*R5 joins source to another net*" "source shorted to the drain"
    check_error {gate::source_elements [string map {"R1 source.n1 source.t1 1" "R1 source.n1 source.t1 l"} $text] \
        flat source in} "*not a finite number*" "garbled resistance"
}

proc source_deck {values} {
    set elements [gate::source_elements [netlist_text gate_source.spice] flat source in]
    return [gate::injection_deck $elements $values source]
}

case injection_deck_known_weights {
    # Each finger has gm 1 mS and gmbs 0.25 mS, so each source draws 0.625 and each bulk gives back 0.125 of 1 A.
    set lines [source_deck {24.000/1.000 {gm 1e-3 gmbs 2.5e-4 gds 0}}]
    check_true {[lsearch -exact $lines "vport source 0 dc 0"] >= 0} "port held at 0 V"
    check_true {[lsearch -exact $lines "R3 source.n1 source.t2 100"] >= 0} "well resistor kept"
    check_true {[lsearch -exact $lines "iinject0 source.t1 0 dc 0.625"] >= 0} "source sink of the first finger"
    check_true {[lsearch -exact $lines "iinject1 source.t2 0 dc -0.125"] >= 0} "bulk of the first finger gives current back"
    check_true {[lsearch -exact $lines "iinject2 source.t3 0 dc 0.625"] >= 0} "source sink of the flipped finger"
    check_true {[lsearch -glob $lines "let weighted_drop = weighted_drop + 0.625*v(source.t1) + -0.125*v(source.t2) *"] >= 0} \
        "weighted sum of the node voltages"
    check_equal [lindex $lines end] ".end" "deck end"
    set plain [source_deck {24.000/1.000 {gm 1e-3 gmbs 0 gds 1e-5}}]
    check_true {[lsearch -exact $plain "iinject0 source.t1 0 dc 0.505"] >= 0} "gds adds to the source's weight"
}

case injection_deck_bad_input {
    check_error {source_deck {24.000/0.500 {gm 1e-3 gmbs 2.5e-4 gds 0}}} "*no operating point for fingers of 24.000/1.000*" \
        "operating point of another size"
    check_error {source_deck {24.000/1.000 {gm 1e-3 gds 0}}} "*no gmbs*" "missing gmbs"
    check_error {source_deck {24.000/1.000 {gm 0 gmbs 0 gds 0}}} "*gm of 24.000/1.000 um is 0*" "no gm"
    check_error {source_deck {24.000/1.000 {gm nan gmbs 0 gds 0}}} "*not a finite number*" "nan gm"
    set elements [gate::source_elements [netlist_text gate_source.spice] flat source in]
    dict set elements resistors {{R0 source source.n1 -0.1}}
    check_error {gate::injection_deck $elements {24.000/1.000 {gm 1e-3 gmbs 0 gds 0}} source} "*R0 of the extraction is -0.1 ohm*" \
        "negative resistor"
}

# drawn

case drawn_missing_input {
    check_error {drawn::flatten [file join $::temp_folder absent.gds] scrim_input $::temp_folder flat} \
        "*layout not found*make layout*" "layout not drawn"
    check_error {drawn::run_ngspice [file join $::temp_folder absent.sp] [file join $::temp_folder absent.log]} \
        "*ngspice*" "deck that ngspice can't read"
}

# printed_value

case printed_value_known_output {
    set channel [open [case_file gate_ngspice_output.txt] r]
    set text [read $channel]
    close $channel
    check_near [gate::printed_value $text gate_real] 0.7986136 1e-12 "real part"
    check_near [gate::printed_value $text gate_imaginary] -2.63413e4 1e-6 "imaginary part"
}

case printed_value_bad_output {
    set channel [open [case_file gate_ngspice_nan.txt] r]
    set text [read $channel]
    close $channel
    check_error {gate::printed_value $text gate_real} "*not a finite number*nan*" "nan"
    check_error {gate::printed_value $text gate_ohm} "*printed no gate_ohm*" "missing"
    check_error {gate::printed_value "x = 1\nx = 2\n" x} "*2 times*" "printed twice"
}
