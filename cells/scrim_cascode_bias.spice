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

* filter capacitor, 20.0 pF at tt as a MOS gate under two MIM units
* 16 MIM units alone would take about 10,000 um2, four times the area of this pair.
* casc sits near 1 V, well above threshold at every corner, so the gate stays inverted.
* 12 fingers of 18/10, 1.366 pF each at tt and 1 V
xfilter_mos vss casc vss vss sky130_fd_pr__nfet_01v8 w=216 l=10 nf=12 ad=31.32 as=41.76 pd=219.48 ps=292.64
* 1.818 pF a unit at tt
xfilter_mim casc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2
.ends scrim_cascode_bias
