# Netlist merge cases

source [file join $root_folder lib netlist.tcl]

# Find an instance line by name in the first subcircuit
proc merged_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc line_value {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

case netlist_merge_fingers {
    set channel [open [case_file netlist_fingers.spice] r]
    set text [read $channel]
    close $channel
    lassign [netlist::merge_parallel $text] merged count
    check_equal $count 3 "instances taken into others"
    set first [merged_line $merged X0]
    check_near [line_value $first w] 4.0 1e-9 "width of X0, X1 and X3"
    check_equal [line_value $first nf] 4 "fingers of X0, X1 and X3"
    check_near [line_value $first ad] 1.16 1e-9 "drain area"
    check_near [line_value $first ps] 10.32 1e-9 "source perimeter"
    check_equal [line_value $first l] 0.5 "length kept"
    check_equal [merged_line $merged X1] "" "X1 taken into X0"
    check_equal [line_value [merged_line $merged X2] nf] 1 "drain and source the other way round kept apart"
    check_equal [line_value [merged_line $merged X4] w] 1 "other length kept apart"
    check_near [line_value [merged_line $merged X5] w] 4e-6 1e-18 "suffixed widths add"
    check_true {[string match "*R0 d g 1k*" $merged]} "resistor kept"
    check_true {[string match "*X7 g vss sky130_fd_pr__res_high_po_0p35 l=53*" $merged]} "poly resistor kept"
    check_equal [llength [regexp -all -inline {\.ends} $merged]] 2 "both subcircuits closed"
    set other [string range $merged [string first ".subckt other" $merged] end]
    check_equal [line_value [merged_line $other X0] nf] 1 "a finger of another subcircuit stays there"
}

case netlist_merge_refused {
    set base ".subckt block d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2\n.ends\n"
    check_error {netlist::merge_parallel $base} "*shares one mismatch draw*" "copies made with m"
    check_error {netlist::merge_parallel ".subckt block d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n"} "*no l in*" "no length"
    check_error {netlist::merge_parallel ".subckt block d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad\n.ends\n"} "*unreadable parameter*" "garbled parameter"
    check_error {netlist::merge_parallel ".subckt block d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1x l=0.5\nX1 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends\n"} "*not a SPICE number*" "garbled width"
    check_error {netlist::merge_parallel ".subckt block d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"} "*no .ends*" "cut short"
}
