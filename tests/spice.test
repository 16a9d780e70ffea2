# SPICE value cases

source [file join $root_folder lib spice.tcl]
source [file join $root_folder lib gate.tcl]

case spice_numbers {
    check_near [spice::number 2.8] 2.8 1e-12 "plain"
    check_near [spice::number 3.23193k] 3231.93 1e-9 "kilo"
    check_near [spice::number 2u] 2e-6 1e-18 "micro"
    check_near [spice::number 1.5MEG] 1.5e6 1e-6 "mega before milli"
    check_near [spice::number 4m] 4e-3 1e-15 "milli"
    check_error {spice::number 2.8x} "*not a SPICE number*" "unknown suffix"
    check_error {spice::number w} "*not a SPICE number*" "no digits"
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

case spice_board_parameters {
    set board [temp_file board_parameters.spice "* board\n.param bypass_c=47n bypass_esr=50m\ncbypass bypass bypass_esr {bypass_c}\nrbypass_esr bypass_esr bypass_esl {bypass_esr}\nrwire a b {wire_r}\n.param iref_scale=1\n"]
    unset -nocomplain ::env(SIGNOFF_BYPASS_C) ::env(SIGNOFF_IREF_SCALE)
    check_relative [spice::element_value $board cbypass] 47e-9 1e-12 "capacitor from its .param"
    check_relative [spice::element_value $board rbypass_esr] 50e-3 1e-12 "second .param on the line, not the first"
    check_relative [spice::board_parameter $board iref_scale] 1.0 1e-12 "parameter on a later line"
    set ::env(SIGNOFF_BYPASS_C) 42.3n
    check_relative [spice::element_value $board cbypass] 42.3e-9 1e-12 "value set by the bench run"
    check_relative [spice::element_value $board rbypass_esr] 50e-3 1e-12 "other parameters keep their default"
    set ::env(SIGNOFF_BYPASS_C) 42.3x
    check_error {spice::element_value $board cbypass} "*not a SPICE number*" "garbled value from the bench run"
    unset ::env(SIGNOFF_BYPASS_C)
    check_error {spice::element_value $board rwire} "*no .param wire_r*" "parameter without a default"
    check_error {spice::board_parameter $board bypass} "*no .param bypass*" "name that only starts a parameter"
}

case spice_parameter_overrides {
    set board [temp_file board_overrides.spice "* board\n.param code=8\n.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}\n.param bypass_c=47n bypass_esr=50m\n.param iref_scale=1\n"]
    unset -nocomplain ::env(SIGNOFF_BYPASS_C) ::env(SIGNOFF_BYPASS_ESR) ::env(SIGNOFF_IREF_SCALE) ::env(SIGNOFF_CODE)
    check_equal [spice::parameter_overrides $board] {} "no parameter set by the run"
    set ::env(SIGNOFF_IREF_SCALE) 0.9
    set ::env(SIGNOFF_BYPASS_ESR) 0.5
    check_equal [spice::parameter_overrides $board] {{.param bypass_esr=0.5} {.param iref_scale=0.9}} "the run's values, in board order"
    set ::env(SIGNOFF_IREF_SCALE) low
    check_error {spice::parameter_overrides $board} "*not a SPICE number*" "garbled value from the run"
    unset ::env(SIGNOFF_IREF_SCALE) ::env(SIGNOFF_BYPASS_ESR)
    check_error {spice::parameter_overrides [file join $::temp_folder absent.spice]} "*not found*" "absent board"
}

case spice_macro_net {
    set flat ".subckt scrim_preamp in out vdd vss\nX0 vdd mirror xcore_fold vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3\n.ends\n"
    check_equal [spice::macro_net $flat xcore.fold] xdut.xcore_fold "extracted macro"
    set other ".subckt scrim_core in out vdd vss\nX0 vdd mirror fold vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3\n.ends\n"
    check_equal [spice::macro_net $other xcore.fold] xdut.xcore.fold "macro from its schematic"
    set outside ".subckt scrim_preamp in out vdd vss\nX0 vdd mirror mirror vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3\n.ends\nX1 xcore_fold 0 1k\n"
    check_error {spice::macro_net $outside xcore.fold} "*holds no net xcore_fold*" "net only outside the macro"
    check_error {spice::macro_net $flat xcore.xinput.fold} "*holds no net xcore_xinput_fold*" "missing net"
}
