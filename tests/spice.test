# SPICE value cases

source [file join $root_folder lib spice.tcl]

case spice_numbers {
    check_relative [spice::number 47n] 47e-9 1e-12 "47n"
    check_relative [spice::number 1meg] 1e6 1e-12 "1meg against milli"
    check_relative [spice::number 50m] 50e-3 1e-12 "50m"
    check_relative [spice::number 2P] 2e-12 1e-12 "upper-case suffix"
    check_relative [spice::number 10] 10.0 1e-12 "plain number"
    check_error {spice::number 10x} "*not a SPICE number*" "unknown suffix"
    check_error {spice::number {}} "*not a SPICE number*" "empty"
}

case spice_board_values {
    set board [temp_file board.spice "* board\ncbypass bypass bypass_esr 47n\nrsquid squid in 10\ngiref 0 iref vdd 0 {20u/vdd}\n"]
    check_relative [spice::element_value $board cbypass] 47e-9 1e-12 "bypass capacitor"
    check_relative [spice::element_value $board rsquid] 10.0 1e-12 "source resistance"
    check_error {spice::element_value $board cnext} "*no two-terminal element cnext*" "missing element"
    check_error {spice::element_value $board giref} "*no two-terminal element giref*" "controlled source"
    check_error {spice::element_value [file join $::temp_folder absent.spice] cnext} "*not found*" "absent board"
}
