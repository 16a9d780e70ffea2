# Model parameters from block benches, the model in Icarus and the macro on transistors

set root [file join [file dirname [info script]] ..]
source [file join $root lib model.tcl]
source [file join $root lib spice.tcl]
source [file join $root lib gate.tcl]
source [file join $root lib units.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set code 8
set tone_hz 500e3
set tone_v 100e-6
set pi [expr {acos(-1.0)}]
set board [file join $root benches board.spice]
set i_reference [expr {20e-6 * [spice::board_parameter $board iref_scale]}]
set rejection_points {100k 100e3 1m 1e6 10m 10e6}

# Write a block deck from its plain deck, or from one .lib section of it, with the corner's models and netlist and
# the given .param values
proc write_block_deck {path template parameters {section ""}} {
    global env
    set lines [split [measure::read_text $template "block deck"] \n]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    dict for {name value} $parameters {
        puts $channel [format ".param %s=%.10g" $name $value]
    }
    if {$section eq ""} {
        puts $channel [join [lrange $lines 1 end] \n]
    } else {
        puts $channel ".lib \"[file normalize $template]\" $section\n.end"
    }
    close $channel
}

# Run one section of the block benches and return its operating point, its sweep's frequencies and each AC vector
# keepopinfo keeps the operating point that the AC analysis solves, so no op is run on its own. Only the vectors
# that are read are saved, because a plot of every node makes each later command slow.
proc run_block_deck {section parameters dc_vectors vectors} {
    global root folder
    set name blocks_$section
    set deck [file join $folder $name.sp]
    write_block_deck $deck [file join $root benches model_blocks.sp] $parameters $section
    set session [spice::open_session $deck [file join $folder $name.log]]
    set saved [lsort -unique [regexp -all -inline {[iv]\([a-z0-9_]+\)} "$dc_vectors $vectors"]]
    spice::run $session "save $saved\noption keepopinfo\nac dec 10 5k 50meg"
    spice::run $session "setplot op1"
    set result [dict create dc [spice::values $session $dc_vectors]]

    # Write the AC vectors to one table, three columns each
    set table [file join $folder ${name}_ac.txt]
    set commands "setplot ac1\n"
    foreach {vector expression} $vectors {
        append commands "let $vector = $expression\n"
    }
    spice::run $session "${commands}wrdata $table [dict keys $vectors]"
    spice::close_session $session
    set columns [measure::read_columns $table]
    if {[llength $columns] != 3 * [dict size $vectors]} {
        error "$table: [llength $columns] columns, expected 3 for each of [dict size $vectors] complex vectors"
    }
    dict set result frequencies [lindex $columns 0]
    set column 1
    foreach vector [dict keys $vectors] {
        dict set result ac $vector [lrange $columns $column [expr {$column + 1}]]
        incr column 3
    }
    return $result
}

# One AC value as a {real imaginary} pair
proc pair {values name} {
    return [list [dict get $values ${name}_re] [dict get $values ${name}_im]]
}

# Row of a sweep at a frequency that the sweep must hold
proc sweep_row {frequencies frequency} {
    set row 0
    foreach point $frequencies {
        if {abs($point / $frequency - 1.0) < 1e-9} {
            return $row
        }
        incr row
    }
    error "the sweep holds no point at $frequency Hz"
}

# Input-referred rejection in dB from the signal and supply gains
proc rejection_db {signal supply} {
    return [expr {20.0 * log10([math::complexnumbers::mod $signal] / [math::complexnumbers::mod $supply])}]
}

# bias levels from the bias blocks on their own
# The tail feeds an input copy, and the servo loop is closed through a load copy that sinks a fold copy's cascode
# current, which sets mirror and xgate.
puts "bias blocks: levels with $i_reference A into iref"
set deck [file join $folder bias.sp]
write_block_deck $deck [file join $root benches model_bias.sp] [dict create code $code i_reference $i_reference]
set session [spice::open_session $deck [file join $folder bias.log]]
spice::run $session "op"
set levels [spice::values $session {
    v_bypass v(source) v_fold v(fold) v_mirror v(mirror) v_casc v(casc)
    v_sinkg v(sinkg) v_xgate v(xgate) v_out v(out)
}]
set i_cascode [dict get [spice::values $session {i_cascode "i(vcascode_f)"}] i_cascode]

# Collect the bias blocks' levels as nodesets for the macro
# Each of the macro's three analyses solves its operating point from scratch, which takes gmin stepping. Started
# from these levels, which the macro reaches to ten digits, it needs about 16 Newton iterations instead.
set bias_nets {
    iref iref source bypass casc xdut.casc sinkg xdut.sinkg xgate xdut.xgate pbias xdut.pbias
    unitref xdut.unitref servo_tail xdut.servo_tail gref xdut.gref mirror xdut.mirror
}
set nodesets {}
foreach line [spice::run $session "print all"] {
    if {![regexp {^(\S+) = (\S+)$} $line -> node value]} {
        continue
    }
    if {[dict exists $bias_nets $node]} {
        lappend nodesets ".nodeset v([dict get $bias_nets $node])=$value"
    } elseif {[regexp {^x(bias|servo|cascode_bias)\.[^#]+$} $node]} {
        lappend nodesets ".nodeset v(xdut.$node)=$value"
    }
}
spice::close_session $session
puts "  [llength $nodesets] levels passed to the macro as nodesets"

# macro on transistors
puts "macro: operating point, AC sweep, supply rejection and tone at code $code"
set deck [file join $folder macro.sp]
spice::write_deck $deck "scrim-preamp macro for the model comparison" [format {
vdd vdd 0 dc {vdd} ac 0
vsquid squid 0 dc 0 ac 1 sin(0 %g %g)
%s
} $tone_v $tone_hz [join $nodesets \n]]
set session [spice::open_session $deck [file join $folder macro.log]]

# band edges and levels of the transistors
# The levels are read from the operating point of the AC sweep, which keepopinfo keeps.
set sweep_table [file join $folder macro_ac.txt]
spice::run $session "option keepopinfo"
spice::run $session "ac dec 20 1k 1g\nlet gain_sweep = db(v(out))\nwrdata $sweep_table gain_sweep v(out)"
lassign [measure::read_columns $sweep_table] sweep gain_sweep - signal_re signal_im
set transistor_edges [measure::band_edges $sweep $gain_sweep $tone_hz]
spice::run $session "setplot op1"
set fold [spice::macro_net [measure::read_text $env(SIGNOFF_NETLIST) "netlist"] xcore.fold]
set macro_levels [spice::values $session [list \
    v_bypass v(bypass) v_fold "v($fold)" v_mirror v(xdut.mirror) v_casc v(xdut.casc) \
    v_sinkg v(xdut.sinkg) v_xgate v(xdut.xgate) v_out v(out)]]

# supply rejection of the transistors
# The signal gains come from the sweep, and one AC run from vdd gives the supply gains at 100 kHz, 1 MHz and 10 MHz.
set supply_table [file join $folder macro_supply.txt]
spice::run $session "alter vsquid acmag=0\nalter vdd acmag=1\nac dec 1 100k 10meg\nwrdata $supply_table v(out)"
lassign [measure::read_columns $supply_table] supply_sweep supply_re supply_im
set transistor_rejection {}
foreach {label frequency} $rejection_points {
    set signal_row [sweep_row $sweep $frequency]
    set supply_row [sweep_row $supply_sweep $frequency]
    dict set transistor_rejection $label [rejection_db \
        [list [lindex $signal_re $signal_row] [lindex $signal_im $signal_row]] \
        [list [lindex $supply_re $supply_row] [lindex $supply_im $supply_row]]]
}

# tone gain of the transistors, over the window of the trim procedure
set tone_table [file join $folder macro_tone.txt]
spice::run $session "tran $spice::tone_step 30u 14u $spice::tone_step\nwrdata $tone_table v(out)"
lassign [measure::read_columns $tone_table] times values
set transistor_gain [measure::gain_db [measure::tone_amplitude $times $values $tone_hz] $tone_v]
spice::close_session $session

# bias levels against the macro's
puts "  levels of the bias blocks against the macro's"
puts [format "  %-9s %9s %9s %9s" level blocks macro "diff mV"]
dict for {name value} $levels {
    set macro_value [dict get $macro_levels $name]
    puts [format "  %-9s %9.4f %9.4f %9.2f" $name $value $macro_value [expr {1e3 * ($value - $macro_value)}]]
}

# block benches
puts "blocks: input device, fold, load and trim array, servo, tail and load on the supply"
set counts [units::counts [file join $root cells scrim_load.spice]]
set units_at_code [model::code_units $counts $code]
set switched [tcl::mathop::+ {*}[dict get $counts weights]]
set block_parameters [dict merge [dict create code $code i_reference $i_reference i_cascode $i_cascode] \
    [dict remove $levels v_out]]

# operating points and small-signal sweeps
# The sweep holds 50 kHz and 500 kHz exactly, and points within 0.5% of 100 kHz and 1, 10 and 20 MHz, whose own
# frequencies are used.
set loads [run_block_deck loads $block_parameters {
    i_input "i(vinput_fold)" lc_mirror v(lc_mirror) lc_out v(lc_out) ld_mirror v(ld_mirror) ld_out v(ld_out)
} {
    gate "-i(vinput_fold)" share "i(vfold_mirror)" cascode "-i(vcas_mirror)"
    m0 v(l0_mirror) mc v(lc_mirror) m15 v(l15_mirror) s0 i(vshort_l0) s15 i(vshort_l15)
    hold v(lc_hold) source "i(vshort_lx)" port v(lo_out) coupled i(vshort_lo) direct i(vshort_ld)
}]
set bias_copies [run_block_deck bias_copies $block_parameters {
    i_tail "i(vsource_t)"
} {
    xgate v(ls_xgate) sense "-i(vsense_s)" tail i(vsource_t)
    bias_mirror i(vmirror_b) bias_xgate v(b_xgate) bias_source i(vsource_b)
}]
set sweep [dict get $loads frequencies]
if {[dict get $bias_copies frequencies] ne $sweep} {
    error "the two block decks were swept over different frequencies"
}
set block_dc [dict merge [dict get $loads dc] [dict get $bias_copies dc] [dict create i_cascode $i_cascode]]
foreach name {i_input i_cascode lc_mirror lc_out ld_mirror ld_out i_tail} {
    puts [format "  %-10s %.5g" $name [dict get $block_dc $name]]
}
set sweep_values [dict merge [dict get $loads ac] [dict get $bias_copies ac]]
set at {}
set hz {}
foreach {point frequency} {10 50e3 13 100e3 20 500e3 23 1e6 33 10e6 36 20e6} {
    set actual [lindex $sweep $point]
    if {abs($actual / $frequency - 1.0) > 0.005} {
        error "sweep point $point is at $actual Hz, not near $frequency Hz"
    }
    set values {}
    dict for {name parts} $sweep_values {
        lassign $parts real imaginary
        dict set values ${name}_re [lindex $real $point]
        dict set values ${name}_im [lindex $imaginary $point]
    }
    dict set at $frequency $values
    dict set hz $frequency $actual
}

# Mirror admittance and output-unit transconductance of a load copy with out shorted
# The copies draw 1 A from mirror, so Y = -1/v(mirror), and the units drive -G v(mirror) into the short at out.
proc mirror_admittance {values mirror} {
    return [math::complexnumbers::/ {-1 0} [pair $values $mirror]]
}
proc output_transconductance {values mirror short} {
    return [math::complexnumbers::- [math::complexnumbers::/ [pair $values $short] [pair $values $mirror]]]
}

# input device, fold share and fold pole
set mid [dict get $at 500e3]
set high [dict get $at 20e6]
set low [dict get $at 50e3]
set f_mid [dict get $hz 500e3]
set f_high [dict get $hz 20e6]
set f_low [dict get $hz 50e3]
set omega_high [expr {2.0 * $pi * $f_high}]
set gm_in [lindex [pair $mid gate] 0]
set fold_fit [model::fit_pole [pair $mid share] $f_mid [pair $high share] $f_high]
set share_fold [dict get $fold_fit dc]
set pole_fold_hz [dict get $fold_fit pole_hz]

# hold filter, from its transfer at 50 kHz
set tau_hold [model::fit_lag_time [math::complexnumbers::/ [pair $low hold] [pair $low mc]] $f_low]
set hold_mid [model::lag_response $tau_hold $f_mid]
set not_held [math::complexnumbers::- {1 0} $hold_mid]

# units of the load, from the change between codes 0 and 15
set y0 [mirror_admittance $mid m0]
set yc [mirror_admittance $mid mc]
set y15 [mirror_admittance $mid m15]
set gm_unit_fb [lindex [math::complexnumbers::/ [math::complexnumbers::- $y0 $y15] [math::complexnumbers::* $not_held [list $switched 0]]] 0]
set g0 [output_transconductance $mid m0 s0]
set g15 [output_transconductance $mid m15 s15]
set gm_unit_out [lindex [math::complexnumbers::/ [math::complexnumbers::- $g15 $g0] [math::complexnumbers::* $not_held [list $switched 0]]] 0]

# switched groups' gates behind the trim switches, a lag from the change between codes 0 and 15 at 20 MHz
set hold_high [model::lag_response $tau_hold $f_high]
set switch_high [math::complexnumbers::+ [math::complexnumbers::* [math::complexnumbers::- [output_transconductance $high m15 s15] \
    [output_transconductance $high m0 s0]] [list [expr {1.0 / ($switched * $gm_unit_out)}] 0]] $hold_high]
set switch_hz [model::lag_pole_hz $switch_high $f_high]

# servo, fitted as an integrator with one pole, exact at 500 kHz
set servo_mid [pair $mid xgate]
set servo_fit [model::fit_integrator $servo_mid $f_mid]
set servo_unity_hz [dict get $servo_fit unity_hz]
set servo_pole_hz [dict get $servo_fit pole_hz]
set gm_source [expr {-[lindex [pair $mid source] 0]}]

# out, with mirror shorted, and the capacitance between mirror and out
set y_port_mid [math::complexnumbers::/ {1 0} [pair $mid port]]
set y_port_high [math::complexnumbers::/ {1 0} [pair $high port]]
set c_mirror_out [expr {[lindex [math::complexnumbers::* [pair $high coupled] $y_port_high] 1] / $omega_high}]
set g_out [lindex $y_port_mid 0]
set c_out [expr {[lindex $y_port_high 1] / $omega_high - $c_mirror_out}]

# capacitance of the switched groups' gates, charged through the trim switches
# Between 500 kHz and 20 MHz the load copy's mirror conductance moves by the units' lag and by the real part of
# that charging current, which gives the capacitance.
proc switch_response {frequency} {
    return [model::lag_response [expr {1.0 / (2.0 * acos(-1.0) * $::switch_hz)}] $frequency]
}
proc units_admittance {frequency} {
    global gm_unit_fb units_at_code counts tau_hold
    set fixed [list [expr {[dict get $counts feedback] * $gm_unit_fb}] 0]
    set switched_on [expr {[dict get $units_at_code enabled_feedback] - [dict get $counts feedback]}]
    set hold [model::lag_response $tau_hold $frequency]
    set switched [math::complexnumbers::* [switch_response $frequency] [list [expr {$switched_on * $gm_unit_fb}] 0]]
    set held [math::complexnumbers::* $hold [list [expr {[dict get $units_at_code held_feedback] * $gm_unit_fb}] 0]]
    return [math::complexnumbers::+ $fixed [math::complexnumbers::+ $switched $held]]
}
set gate_charging [math::complexnumbers::* [list 0 $omega_high] [switch_response $f_high]]
set c_switch [expr {([lindex [mirror_admittance $high mc] 0] - [lindex $yc 0]
    - [lindex [math::complexnumbers::- [units_admittance $f_high] [units_admittance $f_mid]] 0]) / [lindex $gate_charging 0]}]

# mirror conductance and capacitance besides the fed-back units and the switched gates
set enabled [dict get $units_at_code enabled_feedback]
set y_units [units_admittance $f_mid]
set y_rest [math::complexnumbers::- $yc $y_units]
set g_mirror [expr {[lindex $y_rest 0] + [lindex [pair $mid cascode] 0] + [lindex [pair $mid sense] 0]}]
set y_rest_high [math::complexnumbers::- [mirror_admittance $high mc] \
    [math::complexnumbers::+ [units_admittance $f_high] [math::complexnumbers::* $gate_charging [list $c_switch 0]]]]
set c_mirror [expr {([lindex $y_rest_high 1] + [lindex [pair $high cascode] 1] + [lindex [pair $high sense] 1]) / $omega_high
    - $c_mirror_out}]

# core wiring at mirror and out that the leaf blocks lack, from the extracted netlist
set netlist $env(SIGNOFF_NETLIST)
set core [model::read_capacitors $netlist scrim_core]
set wiring {}
foreach {name node other} {core_mirror mirror "" core_out out "" core_between mirror out} {
    dict set wiring $name [model::capacitance_at $core $node $other]
}
foreach name {block_mirror block_out block_between} {
    dict set wiring $name 0.0
}
foreach cell {scrim_input scrim_fold scrim_load scrim_trim} {
    set block [model::read_capacitors $netlist $cell]
    foreach {name node other} {block_mirror mirror "" block_out out "" block_between mirror out} {
        dict set wiring $name [expr {[dict get $wiring $name] + [model::capacitance_at $block $node $other]}]
    }
}
dict with wiring {
    set c_wire_mirror [expr {($core_mirror - $core_between) - ($block_mirror - $block_between)}]
    set c_wire_out [expr {($core_out - $core_between) - ($block_out - $block_between)}]
    set c_wire_mirror_out [expr {$core_between - $block_between}]
    puts [format "  wiring on mirror: core %.1f fF, leaf blocks %.1f fF" [expr {$core_mirror * 1e15}] [expr {$block_mirror * 1e15}]]
    puts [format "  wiring on out: core %.1f fF, leaf blocks %.1f fF" [expr {$core_out * 1e15}] [expr {$block_out * 1e15}]]
    puts [format "  between mirror and out: core %.1f fF, leaf blocks %.1f fF" \
        [expr {$core_between * 1e15}] [expr {$block_between * 1e15}]]
}

# supply current into the source node from the tail and from the input device, each a conductance and a lag
set tail_fit [model::fit_conductance_and_lag [pair $low tail] $f_low [pair $mid tail] $f_mid]
set input_fit [model::fit_conductance_and_lag [pair $low bias_source] $f_low [pair $mid bias_source] $f_mid]

# current drawn from mirror as the bias blocks ripple and mirror rides on vdd, fitted over the sweep up to 20 MHz
# The current-source fingers add gm_source times the ripple of xgate against vdd.
proc drawn_current {mirror xgate} {
    set ripple [math::complexnumbers::- {1 0} $xgate]
    return [math::complexnumbers::- [math::complexnumbers::+ $mirror [math::complexnumbers::* $ripple [list $::gm_source 0]]]]
}
proc drawn_from_mirror {values} {
    return [drawn_current [pair $values bias_mirror] [pair $values bias_xgate]]
}
lassign [dict get $sweep_values bias_mirror] mirror_re mirror_im
lassign [dict get $sweep_values bias_xgate] xgate_re xgate_im
set drawn_frequencies {}
set drawn_values {}
foreach frequency $sweep mr $mirror_re mi $mirror_im xr $xgate_re xi $xgate_im {
    if {$frequency <= 1.01 * $f_high} {
        lappend drawn_frequencies $frequency
        lappend drawn_values [drawn_current [list $mr $mi] [list $xr $xi]]
    }
}
set mirror_fit [model::fit_admittance_and_lags $drawn_frequencies $drawn_values]
puts [format "  current drawn from mirror: two lags at %.3g Hz and %.3g Hz, relative rms residual %.3f over %d points" \
    [dict get $mirror_fit slow_hz] [dict get $mirror_fit fast_hz] [dict get $mirror_fit residual] [llength $drawn_frequencies]]

# direct supply admittance into out, its conductance at 500 kHz and its capacitance at 20 MHz
set g_supply_out [lindex [pair $mid direct] 0]
set c_supply_out [expr {[lindex [pair $high direct] 1] / $omega_high}]

# supply terms against the block benches at the rejection points
foreach {label frequency} $rejection_points {
    set actual [dict get $hz $frequency]
    set values [dict get $at $frequency]
    set direct_fitted [list $g_supply_out [expr {2.0 * $pi * $actual * $c_supply_out}]]
    foreach {term block fitted} [list \
            tail [pair $values tail] [model::conductance_and_lag $tail_fit $actual] \
            input [pair $values bias_source] [model::conductance_and_lag $input_fit $actual] \
            mirror [drawn_from_mirror $values] [model::admittance_and_lags $mirror_fit $actual] \
            out [pair $values direct] $direct_fitted] {
        puts [format "  supply at %-4s %-6s block %9.3g%+9.3gj S, fitted %9.3g%+9.3gj S" $label $term {*}$block {*}$fitted]
    }
}

# share of the cascode current that reaches the enabled fed-back units at 500 kHz
set y_total [math::complexnumbers::+ $y_rest [math::complexnumbers::+ [pair $mid cascode] [pair $mid sense]]]
set y_total [math::complexnumbers::+ $y_total [math::complexnumbers::+ $y_units [math::complexnumbers::* $servo_mid [list $gm_source 0]]]]
set share_mirror [expr {$enabled * $gm_unit_fb / [math::complexnumbers::mod $y_total]}]

# parameter file
set parameters [dict create \
    gm_in $gm_in c_bypass [spice::element_value $board cbypass] \
    esr_bypass [spice::element_value $board rbypass_esr] esl_bypass [spice::element_value $board lbypass] \
    g_tail [dict get $tail_fit conductance] g_tail_gate [dict get $tail_fit gate] \
    tail_gate_hz [dict get $tail_fit gate_hz] g_input_supply [dict get $input_fit conductance] \
    g_input_ripple [dict get $input_fit gate] input_ripple_hz [dict get $input_fit gate_hz] \
    share_fold $share_fold pole_fold_hz $pole_fold_hz \
    feedback_units [dict get $counts feedback] output_units [dict get $counts output] \
    gm_unit_fb $gm_unit_fb gm_unit_out $gm_unit_out switch_hz $switch_hz c_switch $c_switch \
    g_mirror $g_mirror c_mirror $c_mirror c_wire_mirror $c_wire_mirror \
    tau_hold $tau_hold servo_unity_hz $servo_unity_hz servo_pole_hz $servo_pole_hz gm_source $gm_source \
    g_out $g_out c_out $c_out c_wire_out $c_wire_out c_next [spice::element_value $board cnext] \
    c_mirror_out $c_mirror_out c_wire_mirror_out $c_wire_mirror_out \
    g_supply_out $g_supply_out c_supply_out $c_supply_out \
    g_mirror_ground [dict get $mirror_fit conductance] c_mirror_ground [dict get $mirror_fit capacitance] \
    g_ripple_slow [dict get $mirror_fit slow] ripple_slow_hz [dict get $mirror_fit slow_hz] \
    g_ripple_fast [dict get $mirror_fit fast] ripple_fast_hz [dict get $mirror_fit fast_hz] \
    out_level [dict get $levels v_out] bypass_level [dict get $levels v_bypass] vdd_level $vdd iref_level $i_reference \
    gain_factor 1]
foreach bit $units::groups weight [dict get $counts weights] {
    dict set parameters weight$bit $weight
}
set parameters_path [file join $folder model_parameters.txt]
model::write_parameters $parameters_path $parameters
puts "  parameters written to $parameters_path"
dict for {name value} $parameters {
    puts [format "    %-17s %.5g" $name $value]
}
puts [format "  share at mirror m = %.4f, k = %.4f" $share_mirror [units::ratio $counts $code]]

# model in Icarus
puts "model: tone at 500 kHz, band edges and supply rejection"
set program [model::build $folder]

# Gain of the model from in at one frequency
proc gain_from_in {frequency} {
    global program parameters_path code vdd
    return [model::gain_db $program $parameters_path $code in $frequency $vdd]
}
set model_gain [gain_from_in $tone_hz]

# band edges of the model, swept outward from 500 kHz to the first point below the -3 dB level on each side
# measure::band_edges takes each edge from the first crossing outward, so the points beyond it are not run.
set frequencies [model::edge_frequencies]
set below [lsearch -bisect -real $frequencies $tone_hz]
set model_sweep {}
foreach index [list $below [expr {$below + 1}]] {
    dict set model_sweep $index [gain_from_in [lindex $frequencies $index]]
}
set reference_db [measure::gain_at [lrange $frequencies $below $below+1] [dict values $model_sweep] $tone_hz]
set edge_level [expr {$reference_db - 3.0}]
foreach {index step} [list $below -1 [expr {$below + 1}] 1] {
    while {[dict get $model_sweep $index] > $edge_level} {
        incr index $step
        if {$index < 0 || $index >= [llength $frequencies]} {
            break
        }
        dict set model_sweep $index [gain_from_in [lindex $frequencies $index]]
    }
}
set swept [lsort -integer [dict keys $model_sweep]]
set model_edges [measure::band_edges [lmap index $swept {lindex $frequencies $index}] \
    [lmap index $swept {dict get $model_sweep $index}] $tone_hz]

# supply rejection of the model, the signal gain from the edge sweep where it reached
set model_rejection {}
foreach {label frequency} $rejection_points {
    set index [sweep_row $frequencies $frequency]
    if {![dict exists $model_sweep $index]} {
        dict set model_sweep $index [gain_from_in $frequency]
    }
    dict set model_rejection $label [expr {[dict get $model_sweep $index]
        - [model::gain_db $program $parameters_path $code vdd $frequency $vdd]}]
}

# comparison
set t_low [expr {[dict get $transistor_edges f_low] / 1e3}]
set t_high [expr {[dict get $transistor_edges f_high] / 1e6}]
set m_low [expr {[dict get $model_edges f_low] / 1e3}]
set m_high [expr {[dict get $model_edges f_high] / 1e6}]
puts [format "  gain at 500 kHz: model %.4f dB, transistors %.4f dB" $model_gain $transistor_gain]
puts [format "  f_low: model %.2f kHz, transistors %.2f kHz" $m_low $t_low]
puts [format "  f_high: model %.2f MHz, transistors %.2f MHz" $m_high $t_high]
foreach {label frequency} $rejection_points {
    puts [format "  supply rejection at %s: model %.2f dB, transistors %.2f dB" $label \
        [dict get $model_rejection $label] [dict get $transistor_rejection $label]]
}
puts [format "model_gain_db = %.4f" $model_gain]
puts [format "transistor_gain_db = %.4f" $transistor_gain]
puts [format "gain_error_db = %.4f" [expr {abs($model_gain - $transistor_gain)}]]
puts [format "model_f_low_khz = %.3f" $m_low]
puts [format "transistor_f_low_khz = %.3f" $t_low]
puts [format "f_low_error_pct = %.3f" [expr {100.0 * abs($m_low - $t_low) / $t_low}]]
puts [format "model_f_high_mhz = %.3f" $m_high]
puts [format "transistor_f_high_mhz = %.3f" $t_high]
puts [format "f_high_error_pct = %.3f" [expr {100.0 * abs($m_high - $t_high) / $t_high}]]
foreach {label frequency} $rejection_points {
    set suffix [expr {$label eq "1m" ? "" : "_$label"}]
    set model_value [dict get $model_rejection $label]
    set transistor_value [dict get $transistor_rejection $label]
    puts [format "model_psrr%s_db = %.3f" $suffix $model_value]
    puts [format "transistor_psrr%s_db = %.3f" $suffix $transistor_value]
    puts [format "psrr%s_error_db = %.3f" $suffix [expr {abs($model_value - $transistor_value)}]]
}
