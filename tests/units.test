# Load unit count cases

source [file join $root_folder lib units.tcl]

case units_of_the_load_cell {
    set counts [units::counts [file join $::root_folder cells scrim_load.spice]]
    check_equal [dict get $counts feedback] 55 "fixed fed-back units"
    check_equal [dict get $counts output] 55 "fixed output units"
    check_equal [dict get $counts weights] {8 4 2 1} "groups 3 to 0"
}

case units_ratio_at_codes {
    set counts [dict create feedback 52 output 40 weights {8 4 2 1}]
    check_near [units::ratio $counts 0] [expr {40.0 / 67.0}] 1e-12 "code 0, every group fed back"
    check_near [units::ratio $counts 15] [expr {55.0 / 52.0}] 1e-12 "code 15, every group at the output"
    check_near [units::ratio $counts 8] [expr {48.0 / 59.0}] 1e-12 "code 8, group 3 at the output"
    check_near [units::ratio $counts 1] [expr {41.0 / 66.0}] 1e-12 "code 1, group 0 at the output"
    check_error {units::ratio $counts 16} "*0 to 15*" "code past 15"
    check_error {units::ratio $counts -1} "*0 to 15*" "negative code"
}

case units_refuse_a_garbled_cell {
    set good [measure::read_text [file join $::root_folder cells scrim_load.spice] "load cell"]
    set unequal [temp_file load_unequal.spice [regsub {(xog2 [^\n]*) m=4} $good {\1 m=3}]]
    check_error {units::counts $unequal} "*group 2 holds 4 fed-back and 3 output*" "unequal group"
    set missing [temp_file load_missing.spice [regsub -line {^xfb1 .*$} $good {}]]
    check_error {units::counts $missing} "*no single device xfb1*" "missing group"
    set negative [temp_file load_negative.spice [regsub {(xfeedback [^\n]*) m=55} $good {\1 m=-55}]]
    check_error {units::counts $negative} "*xfeedback has no positive whole count*" "negative count"
    check_error {units::counts [file join $::temp_folder none.spice]} "*load cell not found*" "no file"
}
