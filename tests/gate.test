# Gate resistance cases

source [file join $root_folder lib gate.tcl]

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

# channel_ohms and lumped_ohms

case channel_ohms_known_values {
    check_near [gate::channel_ohms 1200.0 2] 100.0 1e-9 "both ends, R/12"
    check_near [gate::channel_ohms 1200.0 1] 400.0 1e-9 "one end, R/3"
    check_near [gate::lumped_ohms 1200.0 2] 300.0 1e-9 "Magic, both ends"
    check_near [gate::lumped_ohms 1200.0 1] 600.0 1e-9 "Magic, one end"
    # At Magic's own sheet resistance the correction is -R/6 for either end count.
    foreach ends {1 2} {
        check_near [expr {[gate::channel_ohms 1200.0 $ends] - [gate::lumped_ohms 1200.0 $ends]}] -200.0 1e-9 \
            "correction with $ends ends"
    }
}

case channel_ohms_bad_input {
    check_error {gate::channel_ohms 1200.0 0} "*0 contacted ends*" "floating finger"
    check_error {gate::lumped_ohms 1200.0 3} "*3 contacted ends*" "three ends"
    check_error {gate::channel_ohms ohm 2} "*not a finite number*" "text"
}

# magic_poly_sheet

case magic_poly_sheet_default_style {
    check_near [gate::magic_poly_sheet [case_file gate_magic.tech]] 48.2 1e-9 "typical style, extract section"
}

case magic_poly_sheet_bad_input {
    check_error {gate::magic_poly_sheet [file join $::temp_folder absent.tech]} "*not found*" "missing file"
    check_error {gate::magic_poly_sheet [temp_file empty.tech "tech\nend\n"]} "*no extract section*" "no section"
    check_error {gate::magic_poly_sheet [temp_file bare.tech "extract\n resist (allli)/locali 12800\nend\n"]} \
        "*no poly sheet*" "no poly line"
}

# add_channel

proc two_fingers {bottom top} {
    set finger [dict create x 0 y 0 width 12.0 length 0.5 contacts [list $bottom $top]]
    return [list $finger [dict replace $finger x 0.79]]
}

proc netlist_text {} {
    set channel [open [case_file gate_netlist.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

case add_channel_both_ends {
    set copy [gate::add_channel [netlist_text] dut g [two_fingers 3 3] {12.000/0.500 1200.0} 48.2]
    set lines [split $copy \n]
    check_equal [lindex $lines 0] ".subckt dut_gate d g s b" "copy's name and ports"
    check_equal [lindex $lines end] ".ends dut_gate" "copy's end"
    check_true {[lsearch -exact $lines "Rchannel0 gate_channel_0 g__p1 -189.2"] >= 0} "R/12 less Magic's quarter"
    check_true {[lsearch -exact $lines "Rchannel1 gate_channel_1 g__p2 -189.2"] >= 0} "second finger"
    check_true {[lsearch -glob $lines "X0 d gate_channel_0 s b sky130_fd_pr__pfet_01v8 *"] >= 0} \
        "gate through the channel, other terminals on their nets"
    check_true {[lsearch -glob $lines "X1 d gate_channel_1 s b sky130_fd_pr__pfet_01v8 w=12 l=0.5"] >= 0} \
        "continuation joined"
    check_true {[lsearch -exact $lines "X2 d other s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"] >= 0} "other device kept"
    check_equal [llength [lsearch -all -glob $lines Rchannel*]] 2 "one resistor a finger"
}

case add_channel_one_end {
    set copy [gate::add_channel [netlist_text] dut g [two_fingers 0 1] {12.000/0.500 1200.0} 48.2]
    check_true {[lsearch -exact [split $copy \n] "Rchannel0 gate_channel_0 g__p1 -178.4"] >= 0} \
        "R/3 less Magic's half"
}

case add_channel_bad_input {
    set text [netlist_text]
    set ohms {12.000/0.500 1200.0}
    check_error {gate::add_channel $text dut g [lrange [two_fingers 1 1] 0 0] $ohms 48.2} \
        "*netlist holds 2 gate fingers of 12.000/0.500 um, the layout 1*" "finger missing from the layout"
    set mixed [list [lindex [two_fingers 1 1] 0] [lindex [two_fingers 0 1] 1]]
    check_error {gate::add_channel $text dut g $mixed $ohms 48.2} "*differ in their contacted ends*" "mixed ends"
    check_error {gate::add_channel $text dut g [two_fingers 0 0] $ohms 48.2} "*0 contacted ends*" "floating gates"
    check_error {gate::add_channel $text dut g [two_fingers 1 1] {12.000/0.150 1200.0} 48.2} \
        "*no finger resistance*" "resistance of another size"
    check_error {gate::add_channel $text other g [two_fingers 1 1] $ohms 48.2} "*no subcircuit other*" "wrong cell"
    check_error {gate::add_channel $text dut in [two_fingers 1 1] $ohms 48.2} "*no MOSFET*gate on in*" "wrong port"
    check_error {gate::add_channel [string map {".ends dut" ""} $text] dut g [two_fingers 1 1] $ohms 48.2} \
        "*no .ends*" "truncated netlist"
    set short [string map {"pfet_01v8 w=12 l=0.5" "pfet_01v8 w=12"} $text]
    check_error {gate::add_channel $short dut g [two_fingers 1 1] $ohms 48.2} "*X1 has no l*" "device without a length"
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
