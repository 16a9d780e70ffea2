* scrim-preamp load array and output diode

.subckt scrim_load vdd mirror hold xgate out vss
* fixed fed-back fingers, A = 52 units of 0.84/1 near 1.1 uA each (moderate inversion, fT near 300 MHz)
* 52 rather than 55 because the mirror node carries about 6 units of extra conductance at 85 C, which would cut the span to 4.0 dB.
xfeedback mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=52 m=52 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* current-source fingers, 17 of 12/4 carrying about 160 uA, their gate set by the servo
* Long and in strong inversion, so their noise current stays well under the fed-back side's.
xsource mirror xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=204 l=4 nf=17 ad=31.32 as=31.32 pd=213.9 ps=213.9

* fixed output fingers, B = 52 units
xoutput out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=52 m=52 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output diode at the input's current density (0.46 uA/um), so gm_in/g_out is the current ratio
* n-well on out, otherwise the body effect would move g_out with the level and vdd would reach out through the well
xdiode vss vss out out sky130_fd_pr__pfet_01v8 w=168 l=0.5 nf=14 ad=24.36 as=27.84 pd=172.1 ps=196.8

* hold filter, 400 kohm and 50 pF (20 us)
* A held finger follows mirror by 1/(2 pi f tau) at 500 kHz, which would shrink the span, so tau is at least 20 us.
* The capacitor returns to vdd so that a held finger keeps its source-gate voltage under supply ripple.
xhold_res mirror hold vss sky130_fd_pr__res_high_po w=0.35 l=430
xhold_cap hold vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=40 m=40

* wire estimates
cmirror_wire mirror vss 0.1p
cout_wire out vss 0.1p
.ends scrim_load
