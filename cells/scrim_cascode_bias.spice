* scrim-preamp cascode gate bias

.subckt scrim_cascode_bias vdd vss pbias casc
* one 5 uA pmos unit
xsupply diode pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode copy at the cascode's current density (1:48), so its Vgs and tempco track the cascode's
xdiode diode diode level vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98

* fold level, 5 uA into 120 kohm
* A resistor drop rather than a long diode keeps fold near 0.57 V at 85 C, where the input source falls to 0.93 V.
xlevel_res level vss vss sky130_fd_pr__res_high_po w=0.35 l=129

* filter, 200 kohm into 20 pF (4 us)
* Noise on casc reaches fold through gds_in and gds_sink, so it is filtered well below 500 kHz.
xfilter_res diode casc vss sky130_fd_pr__res_high_po w=0.35 l=214
xfilter_cap casc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=16 m=16
.ends scrim_cascode_bias
