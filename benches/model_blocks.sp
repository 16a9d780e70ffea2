scrim-preamp block benches for the model

* Two sections, each run as a deck of its own
* The benches with copies of the bias blocks need about 90 Newton iterations for their operating point and the
* others about 20, and every iteration evaluates every device of a deck.

.lib loads

* trim bits of the code
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* input device at its bias, gate driven
xinput input_fold input_gate input_source 0 scrim_input
vinput_gate input_gate 0 dc 0 ac 1
vinput_source input_source 0 dc {v_bypass}
vinput_fold input_fold 0 dc {v_fold}

* fold with the input device's drain, current injected at fold
xfold_input fold_node 0 fold_source 0 scrim_input
vfold_source fold_source 0 dc {v_bypass}
xfold fold_node fold_mirror fold_casc fold_sinkg 0 0 0 scrim_fold
vfold_mirror fold_mirror 0 dc {v_mirror}
vfold_casc fold_casc 0 dc {v_casc}
vfold_sinkg fold_sinkg 0 dc {v_sinkg}
ifold 0 fold_node dc 0 ac 1

* fold with AC on mirror, for the cascode's drain admittance
xcas_input cas_node 0 cas_source 0 scrim_input
vcas_source cas_source 0 dc {v_bypass}
xcas cas_node cas_mirror cas_casc cas_sinkg 0 0 0 scrim_fold
vcas_mirror cas_mirror 0 dc {v_mirror} ac 1
vcas_casc cas_casc 0 dc {v_casc}
vcas_sinkg cas_sinkg 0 dc {v_sinkg}

* load and trim array at codes 0, the code and 15, current into mirror and out shorted
* The 1 F capacitors short a node for AC and leave its operating point alone. Every load copy sinks i_cascode, the
* cascode current of the fold copy in the bias levels' deck.
xload_l0 l0_vdd l0_mirror l0_hold l0_xgate l0_out 0 l0_fb3 l0_fb2 l0_fb1 l0_fb0 l0_og3 l0_og2 l0_og1 l0_og0 l0_vdd scrim_load
xtrim_l0 l0_vdd 0 l0_mirror l0_hold 0 0 0 0 l0_fb3 l0_fb2 l0_fb1 l0_fb0 l0_og3 l0_og2 l0_og1 l0_og0 scrim_trim
vdd_l0 l0_vdd 0 dc {vdd}
vxgate_l0 l0_xgate 0 dc {v_xgate}
imirror_l0 l0_mirror 0 dc {i_cascode} ac 1
cshort_l0 l0_out l0_short 1
vshort_l0 l0_short 0 dc 0

xload_lc lc_vdd lc_mirror lc_hold lc_xgate lc_out 0 lc_fb3 lc_fb2 lc_fb1 lc_fb0 lc_og3 lc_og2 lc_og1 lc_og0 lc_vdd scrim_load
xtrim_lc lc_vdd 0 lc_mirror lc_hold lc_t3 lc_t2 lc_t1 lc_t0 lc_fb3 lc_fb2 lc_fb1 lc_fb0 lc_og3 lc_og2 lc_og1 lc_og0 scrim_trim
vdd_lc lc_vdd 0 dc {vdd}
vt3_lc lc_t3 0 dc {bit3*vdd}
vt2_lc lc_t2 0 dc {bit2*vdd}
vt1_lc lc_t1 0 dc {bit1*vdd}
vt0_lc lc_t0 0 dc {bit0*vdd}
vxgate_lc lc_xgate 0 dc {v_xgate}
imirror_lc lc_mirror 0 dc {i_cascode} ac 1
cshort_lc lc_out lc_short 1
vshort_lc lc_short 0 dc 0

xload_l15 l15_vdd l15_mirror l15_hold l15_xgate l15_out 0 l15_fb3 l15_fb2 l15_fb1 l15_fb0 l15_og3 l15_og2 l15_og1 l15_og0 l15_vdd scrim_load
xtrim_l15 l15_vdd 0 l15_mirror l15_hold l15_vdd l15_vdd l15_vdd l15_vdd l15_fb3 l15_fb2 l15_fb1 l15_fb0 l15_og3 l15_og2 l15_og1 l15_og0 scrim_trim
vdd_l15 l15_vdd 0 dc {vdd}
vxgate_l15 l15_xgate 0 dc {v_xgate}
imirror_l15 l15_mirror 0 dc {i_cascode} ac 1
cshort_l15 l15_out l15_short 1
vshort_l15 l15_short 0 dc 0

* load at the code with AC on xgate, mirror shorted
xload_lx lx_vdd lx_mirror lx_hold lx_xgate lx_out 0 lx_fb3 lx_fb2 lx_fb1 lx_fb0 lx_og3 lx_og2 lx_og1 lx_og0 lx_vdd scrim_load
xtrim_lx lx_vdd 0 lx_mirror lx_hold lx_t3 lx_t2 lx_t1 lx_t0 lx_fb3 lx_fb2 lx_fb1 lx_fb0 lx_og3 lx_og2 lx_og1 lx_og0 scrim_trim
vdd_lx lx_vdd 0 dc {vdd}
vt3_lx lx_t3 0 dc {bit3*vdd}
vt2_lx lx_t2 0 dc {bit2*vdd}
vt1_lx lx_t1 0 dc {bit1*vdd}
vt0_lx lx_t0 0 dc {bit0*vdd}
vxgate_lx lx_xgate 0 dc {v_xgate} ac 1
imirror_lx lx_mirror 0 dc {i_cascode}
cshort_lx lx_mirror lx_short 1
vshort_lx lx_short 0 dc 0

* load at the code with current into out, mirror shorted
xload_lo lo_vdd lo_mirror lo_hold lo_xgate lo_out 0 lo_fb3 lo_fb2 lo_fb1 lo_fb0 lo_og3 lo_og2 lo_og1 lo_og0 lo_vdd scrim_load
xtrim_lo lo_vdd 0 lo_mirror lo_hold lo_t3 lo_t2 lo_t1 lo_t0 lo_fb3 lo_fb2 lo_fb1 lo_fb0 lo_og3 lo_og2 lo_og1 lo_og0 scrim_trim
vdd_lo lo_vdd 0 dc {vdd}
vt3_lo lo_t3 0 dc {bit3*vdd}
vt2_lo lo_t2 0 dc {bit2*vdd}
vt1_lo lo_t1 0 dc {bit1*vdd}
vt0_lo lo_t0 0 dc {bit0*vdd}
vxgate_lo lo_xgate 0 dc {v_xgate}
imirror_lo lo_mirror 0 dc {i_cascode}
cshort_lo lo_mirror lo_short 1
vshort_lo lo_short 0 dc 0
iout_lo 0 lo_out dc 0 ac 1

* load at the code with AC on its vdd, out shorted
* xgate and the trim pins follow vdd as the bias block's filter capacitor and the bench board make them.
xload_ld ld_vdd ld_mirror ld_hold ld_xgate ld_out 0 ld_fb3 ld_fb2 ld_fb1 ld_fb0 ld_og3 ld_og2 ld_og1 ld_og0 ld_vdd scrim_load
xtrim_ld ld_vdd 0 ld_mirror ld_hold ld_t3 ld_t2 ld_t1 ld_t0 ld_fb3 ld_fb2 ld_fb1 ld_fb0 ld_og3 ld_og2 ld_og1 ld_og0 scrim_trim
vdd_ld ld_vdd 0 dc {vdd} ac 1
vt3_ld ld_t3 0 dc {bit3*vdd} ac {bit3}
vt2_ld ld_t2 0 dc {bit2*vdd} ac {bit2}
vt1_ld ld_t1 0 dc {bit1*vdd} ac {bit1}
vt0_ld ld_t0 0 dc {bit0*vdd} ac {bit0}
vxgate_ld ld_xgate 0 dc {v_xgate} ac 1
imirror_ld ld_mirror 0 dc {i_cascode}
cshort_ld ld_out ld_short 1
vshort_ld ld_short 0 dc 0

.endl loads

.lib bias_copies

* reference partners that the macro draws inside the core's arrays, for the copies with no fold or load of their own
* The devices are those of cells/scrim_fold.spice (reference sink) and cells/scrim_load.spice (reference diode).
.subckt reference_partners vdd vss rfold gref unitref
xsink_ref rfold gref ref_source vss sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
xsink_ref_res ref_source vss vss sky130_fd_pr__res_high_po w=1.41 l=38
xref_diode unitref unitref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=8 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends reference_partners

* trim bits of the code
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* servo with the bias blocks, load's mirror and the servo's sense input driven
xload_ls ls_vdd ls_mirror ls_hold ls_xgate ls_out 0 ls_fb3 ls_fb2 ls_fb1 ls_fb0 ls_og3 ls_og2 ls_og1 ls_og0 s_unitref scrim_load
xtrim_ls ls_vdd 0 ls_mirror ls_hold ls_t3 ls_t2 ls_t1 ls_t0 ls_fb3 ls_fb2 ls_fb1 ls_fb0 ls_og3 ls_og2 ls_og1 ls_og0 scrim_trim
vdd_ls ls_vdd 0 dc {vdd}
vt3_ls ls_t3 0 dc {bit3*vdd}
vt2_ls ls_t2 0 dc {bit2*vdd}
vt1_ls ls_t1 0 dc {bit1*vdd}
vt0_ls ls_t0 0 dc {bit0*vdd}
xbias_s ls_vdd 0 s_iref s_source s_casc s_sinkg ls_xgate s_pbias s_unitref s_tail s_gref s_rfold scrim_bias
xpartners_s ls_vdd 0 s_rfold s_gref ls_vdd reference_partners
xcascode_s ls_vdd 0 s_pbias s_casc scrim_cascode_bias
xservo_s ls_vdd 0 s_sense s_unitref s_tail ls_xgate scrim_servo
iref_s 0 s_iref dc {i_reference}
riref_s s_iref 0 1meg
vsource_s s_source 0 dc {v_bypass}
vsense_s s_sense 0 dc {v_mirror} ac 1
vmirror_s ls_mirror 0 dc {v_mirror} ac 1

* tail's supply admittance, bias blocks alone with AC on vdd and source held
* iref follows vdd as on the bench board.
vdd_t t_vdd 0 dc {vdd} ac 1
giref_t 0 t_iref t_vdd 0 {i_reference/vdd}
riref_t t_iref 0 1meg
ciref_t t_iref 0 1p
xbias_t t_vdd 0 t_iref t_source t_casc t_sinkg t_xgate t_pbias t_unitref t_tail t_gref t_rfold scrim_bias
xpartners_t t_vdd 0 t_rfold t_gref t_unitref reference_partners
xcascode_t t_vdd 0 t_pbias t_casc scrim_cascode_bias
xservo_t t_vdd 0 t_sense t_unitref t_tail t_xgate scrim_servo
esense_t t_sense 0 t_unitref 0 1
vsource_t t_source 0 dc {v_bypass}

* bias blocks' supply current into the source node and mirror, AC on vdd with iref following it
* The fold and the servo hang on the bias blocks, mirror rides on vdd, and the tail's drain and the input's source are held.
vdd_b b_vdd 0 dc {vdd} ac 1
giref_b 0 b_iref b_vdd 0 {i_reference/vdd}
riref_b b_iref 0 1meg
ciref_b b_iref 0 1p
xbias_b b_vdd 0 b_iref b_tail b_casc b_sinkg b_xgate b_pbias b_unitref b_servo_tail b_gref b_rfold scrim_bias
xpartners_b b_vdd 0 0 0 b_unitref reference_partners
xcascode_b b_vdd 0 b_pbias b_casc scrim_cascode_bias
xservo_b b_vdd 0 b_mirror b_unitref b_servo_tail b_xgate scrim_servo
vtail_b b_tail 0 dc {v_bypass}
xinput_b b_fold 0 b_source 0 scrim_input
vsource_b b_source 0 dc {v_bypass}
xfold_b b_fold b_mirror b_casc b_sinkg 0 b_rfold b_gref scrim_fold
vmirror_b b_mirror 0 dc {v_mirror} ac 1

.endl bias_copies
