* scrim-preamp load array and output diode

.subckt scrim_load vdd mirror hold xgate out vss fb3 fb2 fb1 fb0 og3 og2 og1 og0
* fixed fed-back fingers, A = 52 units of 0.84/1 near 1.25 uA each (strong inversion, fT near 300 MHz)
* 52 rather than 55 because the conductance that mirror carries besides the units would otherwise cut the span towards 4.0 dB.
xfeedback mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=52 m=52 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switched fed-back fingers, 8, 4, 2 and 1 units, gates on mirror or hold
* Repeated units rather than one wide device, so that every weight is exact.
xfb3 mirror fb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2 mirror fb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb1 mirror fb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb0 mirror fb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* current-source fingers, 34 of 12/4 carrying about 145 uA, their gate set by the servo
* Two fingers for each of the first cut's one, because at ff, 85 C the narrower fingers sat 0.08 V from triode and their gds shrank the span.
xsource mirror xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=408 l=4 nf=34 ad=59.16 as=62.64 pd=417.9 ps=442.4

* fixed output fingers, B = 52 units
xoutput out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=52 m=52 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switched output fingers
* Every finger conducts at every code, so the output diode current and g_out do not move with the code.
xog3 out og3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog2 out og2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog1 out og1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog0 out og0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output diode, 14 fingers of the input's 24/1 at its current density, so gm_in/g_out is the current ratio
* L 1 as on the input, which quarters the diode's flicker noise against 12/0.5 fingers.
* n-well on out, otherwise the body effect would move g_out with the level and vdd would reach out through the well
xdiode vss vss out out sky130_fd_pr__pfet_01v8 w=336 l=1 nf=14 ad=48.72 as=55.68 pd=340.1 ps=388.8

* hold filter, 400 kohm and 50 pF (20 us)
* A held finger follows mirror by 1/(2 pi f tau) at 500 kHz, which would shrink the span, so tau is at least 20 us.
* The capacitor returns to vdd so that a held finger keeps its source-gate voltage under supply ripple.
xhold_res mirror hold vss sky130_fd_pr__res_high_po w=0.35 l=430
xhold_cap hold vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=40 m=40
.ends scrim_load
