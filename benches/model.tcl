# Model parameters from block benches, the model in Icarus and the macro on transistors

set root [file join [file dirname [info script]] ..]
source [file join $root lib model.tcl]
source [file join $root lib spice.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set code 8
set tone_hz 500e3
set tone_v 100e-6
set pi [expr {acos(-1.0)}]
set board [file join $root benches board.spice]

# Write a deck of the corner's models and netlist without the macro fixture
proc write_block_deck {path title body} {
    global env
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# One AC value as a {real imaginary} pair
proc pair {values name} {
    return [list [dict get $values ${name}_re] [dict get $values ${name}_im]]
}

# Ask ngspice for the real and imaginary parts of AC vectors
proc ac_values {session frequency vectors} {
    spice::run $session "ac lin 1 $frequency $frequency"
    set expressions {}
    foreach {name vector} $vectors {
        lappend expressions ${name}_re "real($vector)" ${name}_im "imag($vector)"
    }
    return [spice::values $session $expressions]
}

# macro on transistors
puts "macro: operating point, AC sweep, supply rejection and tone at code $code"
set deck [file join $folder macro.sp]
spice::write_deck $deck "scrim-preamp macro for the model comparison" [format {
vdd vdd 0 dc {vdd} ac 0
vsquid squid 0 dc 0 ac 1 sin(0 %g %g)
} $tone_v $tone_hz]
set session [spice::open_session $deck [file join $folder macro.log]]
spice::run $session "op"
set levels [spice::values $session {
    v_bypass v(bypass) v_fold v(xdut.xcore.fold) v_mirror v(xdut.mirror) v_casc v(xdut.casc)
    v_sinkg v(xdut.sinkg) v_xgate v(xdut.xgate) v_out v(out)
}]
dict for {name value} $levels {
    puts [format "  %-9s %.4f V" $name $value]
}

# band edges of the transistors
set sweep_table [file join $folder macro_ac.txt]
spice::run $session "ac dec 20 1k 1g\nlet gain_sweep = db(v(out))\nwrdata $sweep_table gain_sweep"
set transistor_edges [measure::band_edges {*}[measure::read_columns $sweep_table] $tone_hz]

# supply rejection of the transistors at 1 MHz
set signal [ac_values $session 1e6 {out v(out)}]
spice::run $session "alter vsquid acmag=0\nalter vdd acmag=1"
set supply [ac_values $session 1e6 {out v(out)}]
spice::run $session "alter vdd acmag=0\nalter vsquid acmag=1"
set transistor_psrr [expr {20.0 * log10([complex::magnitude [pair $signal out]] / [complex::magnitude [pair $supply out]])}]

# tone gain of the transistors, over the window of the trim procedure
set tone_table [file join $folder macro_tone.txt]
spice::run $session "tran 20n 30u 14u 20n\nwrdata $tone_table v(out)"
lassign [measure::read_columns $tone_table] times values
set transistor_gain [measure::gain_db [measure::tone_amplitude $times $values $tone_hz] $tone_v]
spice::close_session $session

# block benches
# Each block is its own circuit in one deck, biased at the macro's levels. The code is 8 unless named.
puts "blocks: input device, fold, load and trim array, servo and supply path"
dict with levels {}
set i_reference 20e-6
set c_next [spice::element_value $board cnext]
set r_source [spice::element_value $board rsquid]
set c_bypass [spice::element_value $board cbypass]
set esr_bypass [spice::element_value $board rbypass_esr]
set esl_bypass [spice::element_value $board lbypass]
set load_lines {}
foreach {copy copy_code} {l0 0 l8 8 l15 15 lx 8 lo 8 ls 8 lp 8} {
    set bits [list [expr {($copy_code >> 3) & 1}] [expr {($copy_code >> 2) & 1}] \
        [expr {($copy_code >> 1) & 1}] [expr {$copy_code & 1}]]
    append load_lines [format {
xload_%1$s %1$s_vdd %1$s_mirror %1$s_hold %1$s_xgate %1$s_out 0 %1$s_fb3 %1$s_fb2 %1$s_fb1 %1$s_fb0 %1$s_og3 %1$s_og2 %1$s_og1 %1$s_og0 scrim_load
xtrim_%1$s %1$s_vdd 0 %1$s_mirror %1$s_hold %1$s_t3 %1$s_t2 %1$s_t1 %1$s_t0 %1$s_fb3 %1$s_fb2 %1$s_fb1 %1$s_fb0 %1$s_og3 %1$s_og2 %1$s_og1 %1$s_og0 scrim_trim
vt3_%1$s %1$s_t3 0 dc %2$g
vt2_%1$s %1$s_t2 0 dc %3$g
vt1_%1$s %1$s_t1 0 dc %4$g
vt0_%1$s %1$s_t0 0 dc %5$g
} $copy {*}[lmap bit $bits {expr {$bit * $vdd}}]]
}

set fold_lines {}
foreach {copy mirror_ac} {fold "" dc "" cas " ac 1"} {
    append fold_lines [format {
x%1$s_input %1$s_node 0 %1$s_source 0 scrim_input
v%1$s_source %1$s_source 0 dc %2$g
x%1$s %1$s_node %1$s_mirror %1$s_casc %1$s_sinkg 0 scrim_fold
v%1$s_mirror %1$s_mirror 0 dc %3$g%4$s
v%1$s_casc %1$s_casc 0 dc %5$g
v%1$s_sinkg %1$s_sinkg 0 dc %6$g
} $copy $v_bypass $v_mirror $mirror_ac $v_casc $v_sinkg]
}

set block_body [format {
* input device at its bias, gate driven
xinput input_fold input_gate input_source 0 scrim_input
vinput_gate input_gate 0 dc 0 ac 1
vinput_source input_source 0 dc %2$g
vinput_fold input_fold 0 dc %3$g

* fold copies with the input device's drain: current injected at fold, no AC source, and AC on mirror
%15$s
ifold 0 fold_node dc 0 ac 1

* load and trim array, cascode current drawn from mirror
%8$s
vdd_l0 l0_vdd 0 dc %1$g
vdd_l8 l8_vdd 0 dc %1$g
vdd_l15 l15_vdd 0 dc %1$g
vdd_lx lx_vdd 0 dc %1$g
vdd_lo lo_vdd 0 dc %1$g
fmirror_l0 l0_mirror 0 vdc_mirror -1
imirror_l0 l0_mirror 0 dc 0 ac 1
fmirror_l8 l8_mirror 0 vdc_mirror -1
imirror_l8 l8_mirror 0 dc 0 ac 1
fmirror_l15 l15_mirror 0 vdc_mirror -1
imirror_l15 l15_mirror 0 dc 0 ac 1
fmirror_lx lx_mirror 0 vdc_mirror -1
fmirror_lo lo_mirror 0 vdc_mirror -1
vxgate_l0 l0_xgate 0 dc %7$g
vxgate_l8 l8_xgate 0 dc %7$g
vxgate_l15 l15_xgate 0 dc %7$g
vxgate_lx lx_xgate 0 dc %7$g ac 1
vxgate_lo lo_xgate 0 dc %7$g
iout_lo 0 lo_out dc 0 ac 1

* servo with the bias blocks, mirror driven, the load's current-source gates on xgate
vdd_s ls_vdd 0 dc %1$g
xbias_s ls_vdd 0 s_iref s_source s_casc s_sinkg ls_xgate s_pbias s_unitref s_tail s_gref s_gref scrim_bias
xcascode_s ls_vdd 0 s_pbias s_casc scrim_cascode_bias
xservo_s ls_vdd 0 s_sense s_unitref s_tail ls_xgate scrim_servo
iref_s 0 s_iref dc %9$g
riref_s s_iref 0 1meg
vsource_s s_source 0 dc %2$g
vsense_s s_sense 0 dc %4$g ac 1
vmirror_s ls_mirror 0 dc %4$g ac 1

* supply path, every block on it wired as in the macro, in at vss through the source resistance
vdd_p lp_vdd 0 dc %1$g ac 1
xbias_p lp_vdd 0 p_iref p_source p_casc p_sinkg lp_xgate p_pbias p_unitref p_tail p_gref p_gref scrim_bias
xcascode_p lp_vdd 0 p_pbias p_casc scrim_cascode_bias
xservo_p lp_vdd 0 lp_mirror p_unitref p_tail lp_xgate scrim_servo
xinput_p p_fold p_in p_source 0 scrim_input
xfold_p p_fold lp_mirror p_casc p_sinkg 0 scrim_fold
rsquid_p p_in 0 %11$g
cbypass_p p_source p_esr %12$g
resr_p p_esr p_esl %13$g
lesl_p p_esl 0 %14$g
giref_p 0 p_iref lp_vdd 0 {%9$g/%1$g}
riref_p p_iref 0 1meg
ciref_p p_iref 0 1p
cnext_p lp_out 0 %10$g

} $vdd $v_bypass $v_fold $v_mirror $v_casc $v_sinkg $v_xgate $load_lines $i_reference $c_next \
    $r_source $c_bypass $esr_bypass $esl_bypass $fold_lines]

set deck [file join $folder blocks.sp]
write_block_deck $deck "scrim-preamp block benches for the model" $block_body
set session [spice::open_session $deck [file join $folder blocks.log]]

# operating point
spice::run $session "op"
set block_dc [spice::values $session {
    i_input "i(vinput_fold)" i_cascode "-i(vdc_mirror)" l8_mirror v(l8_mirror) l8_out v(l8_out)
    p_mirror v(lp_mirror) p_out v(lp_out)
}]
dict for {name value} $block_dc {
    puts [format "  %-10s %.5g" $name $value]
}

# small-signal values at the points of one sweep that the parameters need
# The sweep holds 50 kHz and 500 kHz exactly, and points within 0.5% of 1 MHz and 20 MHz, whose own frequencies are used.
set vectors {
    gate "-i(vinput_fold)" share "i(vfold_mirror)" cascode "-i(vcas_mirror)"
    m0 v(l0_mirror) m8 v(l8_mirror) m15 v(l15_mirror) o0 v(l0_out) o8 v(l8_out) o15 v(l15_out)
    hold v(l8_hold) mx v(lx_mirror) zout v(lo_out)
    xgate v(ls_xgate) sense "-i(vsense_s)" feed v(lp_out)
}
spice::run $session "ac dec 10 5k 50meg"
set at {}
set hz {}
foreach {point frequency} {10 50e3 20 500e3 23 1e6 36 20e6} {
    set expressions [list f_$point "real(frequency\[$point\])"]
    foreach {name vector} $vectors {
        lappend expressions ${name}_re "real(${vector}\[$point\])" ${name}_im "imag(${vector}\[$point\])"
    }
    set values [spice::values $session $expressions]
    set actual [dict get $values f_$point]
    if {abs($actual / $frequency - 1.0) > 0.005} {
        error "sweep point $point is at $actual Hz, not near $frequency Hz"
    }
    dict set at $frequency $values
    dict set hz $frequency $actual
}
spice::close_session $session

# Mirror admittance and output-unit transconductance of a load copy
# The copies draw 1 A from mirror, so Y = -1/v(mirror), and the units drive -G v(mirror) into out.
proc mirror_admittance {values copy} {
    return [complex::divide {-1 0} [pair $values $copy]]
}
proc output_transconductance {values mirror output} {
    set y_out [complex::divide {1 0} [pair $values zout]]
    return [complex::scale [complex::divide [complex::multiply [pair $values $output] $y_out] [pair $values $mirror]] -1.0]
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
set tau_hold [model::fit_lag_time [complex::divide [pair $low hold] [pair $low m8]] $f_low]
set hold_mid [model::lag_response $tau_hold $f_mid]
set not_held [complex::subtract {1 0} $hold_mid]

# units of the load, from the change between codes 0 and 15
set y0 [mirror_admittance $mid m0]
set y8 [mirror_admittance $mid m8]
set y15 [mirror_admittance $mid m15]
set gm_unit_fb [lindex [complex::divide [complex::subtract $y0 $y15] [complex::scale $not_held 15.0]] 0]
set g0 [output_transconductance $mid m0 o0]
set g15 [output_transconductance $mid m15 o15]
set gm_unit_out [lindex [complex::divide [complex::subtract $g15 $g0] [complex::scale $not_held 15.0]] 0]

# servo, fitted as an integrator with one pole, exact at 500 kHz
set servo_mid [pair $mid xgate]
set servo_fit [model::fit_integrator $servo_mid $f_mid]
set servo_unity_hz [dict get $servo_fit unity_hz]
set servo_pole_hz [dict get $servo_fit pole_hz]
set gm_source [lindex [complex::scale [complex::multiply [pair $mid mx] $y8] -1.0] 0]

# mirror conductance and capacitance besides the enabled fed-back units
set units_held [expr {double($code)}]
set units_enabled [expr {52.0 + 15.0 - $code}]
set y_rest [complex::subtract $y8 [complex::add [list [expr {$units_enabled * $gm_unit_fb}] 0] [complex::scale $hold_mid [expr {$units_held * $gm_unit_fb}]]]]
set g_mirror [expr {[lindex $y_rest 0] + [lindex [pair $mid cascode] 0] + [lindex [pair $mid sense] 0]}]
set c_mirror [expr {([lindex [mirror_admittance $high m8] 1] + [lindex [pair $high cascode] 1]
    + [lindex [pair $high sense] 1]) / $omega_high}]

# output node
set y_out_mid [complex::divide {1 0} [pair $mid zout]]
set g_out [lindex $y_out_mid 0]
set c_out [expr {[lindex [complex::divide {1 0} [pair $high zout]] 1] / $omega_high}]

# supply feedthrough at 1 MHz, as an admittance into out
# Every path from vdd, through mirror and the tail too, is lumped into this one admittance.
set one [dict get $at 1e6]
set omega_one [expr {2.0 * $pi * [dict get $hz 1e6]}]
set y_out_one [complex::add [complex::divide {1 0} [pair $one zout]] [list 0 [expr {$omega_one * $c_next}]]]
set y_feed [complex::multiply [pair $one feed] $y_out_one]
set g_feed [lindex $y_feed 0]
set c_feed [expr {[lindex $y_feed 1] / $omega_one}]

# share of the cascode current that reaches the enabled fed-back units at 500 kHz
set y_total [complex::add $y_rest [list [expr {[lindex [pair $mid cascode] 0] + [lindex [pair $mid sense] 0]}] \
    [expr {[lindex [pair $mid cascode] 1] + [lindex [pair $mid sense] 1]}]]]
set y_total [complex::add $y_total [complex::add [list [expr {$units_enabled * $gm_unit_fb}] 0] \
    [complex::add [complex::scale $hold_mid [expr {$units_held * $gm_unit_fb}]] [complex::scale $servo_mid $gm_source]]]]
set share_mirror [expr {$units_enabled * $gm_unit_fb / [complex::magnitude $y_total]}]

# parameter file
set parameters [dict create \
    gm_in $gm_in \
    c_bypass $c_bypass esr_bypass $esr_bypass esl_bypass $esl_bypass \
    share_fold $share_fold pole_fold_hz $pole_fold_hz \
    gm_unit_fb $gm_unit_fb gm_unit_out $gm_unit_out g_mirror $g_mirror c_mirror $c_mirror \
    tau_hold $tau_hold servo_unity_hz $servo_unity_hz servo_pole_hz $servo_pole_hz gm_source $gm_source \
    g_out $g_out c_out $c_out c_next $c_next g_feed $g_feed c_feed $c_feed \
    out_level [dict get $block_dc l8_out] bypass_level $v_bypass vdd_level $vdd iref_level $i_reference \
    gain_factor 1 weight3 8 weight2 4 weight1 2 weight0 1]
set parameters_path [file join $folder model_parameters.txt]
model::write_parameters $parameters_path $parameters
puts "  parameters written to $parameters_path"
dict for {name value} $parameters {
    puts [format "    %-14s %.5g" $name $value]
}
puts [format "  share at mirror m = %.4f, k = %.4f" $share_mirror [expr {(52.0 + $code) / $units_enabled}]]

# model in Icarus
puts "model: tone at 500 kHz, band edges and supply rejection"
set program [model::build $folder]
set model_gain [model::gain_db $program $parameters_path $code in $tone_hz $vdd]
set frequencies [model::edge_frequencies]
set model_edges [measure::band_edges $frequencies [model::sweep $program $parameters_path $code $frequencies $vdd] $tone_hz]
set model_signal [model::gain_db $program $parameters_path $code in 1e6 $vdd]
set model_supply [model::gain_db $program $parameters_path $code vdd 1e6 $vdd]
set model_psrr [expr {$model_signal - $model_supply}]

# comparison
set t_low [expr {[dict get $transistor_edges f_low] / 1e3}]
set t_high [expr {[dict get $transistor_edges f_high] / 1e6}]
set m_low [expr {[dict get $model_edges f_low] / 1e3}]
set m_high [expr {[dict get $model_edges f_high] / 1e6}]
puts [format "  gain at 500 kHz: model %.4f dB, transistors %.4f dB" $model_gain $transistor_gain]
puts [format "  f_low: model %.2f kHz, transistors %.2f kHz" $m_low $t_low]
puts [format "  f_high: model %.2f MHz, transistors %.2f MHz" $m_high $t_high]
puts [format "  supply rejection at 1 MHz: model %.2f dB, transistors %.2f dB" $model_psrr $transistor_psrr]
puts [format "model_gain_db = %.4f" $model_gain]
puts [format "transistor_gain_db = %.4f" $transistor_gain]
puts [format "gain_error_db = %.4f" [expr {abs($model_gain - $transistor_gain)}]]
puts [format "model_f_low_khz = %.3f" $m_low]
puts [format "transistor_f_low_khz = %.3f" $t_low]
puts [format "f_low_error_pct = %.3f" [expr {100.0 * abs($m_low - $t_low) / $t_low}]]
puts [format "model_f_high_mhz = %.3f" $m_high]
puts [format "transistor_f_high_mhz = %.3f" $t_high]
puts [format "f_high_error_pct = %.3f" [expr {100.0 * abs($m_high - $t_high) / $t_high}]]
puts [format "model_psrr_db = %.3f" $model_psrr]
puts [format "transistor_psrr_db = %.3f" $transistor_psrr]
puts [format "psrr_error_db = %.3f" [expr {abs($model_psrr - $transistor_psrr)}]]
