* scrim-preamp load array and output diode

.subckt scrim_load vdd mirror hold xgate out vss fb3 fb2 fb1 fb0 og3 og2 og1 og0 unitref
* fixed fed-back fingers, A = 55 units of 2.8/3 near 1.25 uA each
* A unit of 8.4 um2 has a third of the threshold mismatch of the former 0.84/1, which put the 7 to 8 step at up to 0.34 dB.
* W/L is 0.93, because at 0.84 the kit's weaker L 3 device would lower mirror by 40 mV at ss, 0 C instead of 28 mV, where the servo tail has little margin.
* 55 rather than 52 brings the largest nominal step to 0.280 dB, which leaves 0.02 dB for mismatch under 0.3, and the span to 4.09 dB at ff.
xfeedback mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=55 m=55 ad=0.812 as=0.812 pd=6.18 ps=6.18

* switched fed-back fingers, 8, 4, 2 and 1 units, gates on mirror or hold
* Repeated units rather than one wide device, so that every weight is exact.
xfb3 mirror fb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=8 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
xfb2 mirror fb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=4 m=4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xfb1 mirror fb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=2 m=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xfb0 mirror fb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=1 m=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* current-source fingers, 34 of 12/4 carrying about 145 uA, their gate set by the servo
* Two fingers for each of the first cut's one, because at ff, 85 C the narrower fingers sat 0.08 V from triode and their gds shrank the span.
* Kept with the larger units, whose higher source-gate voltage only widens the fingers' margin.
xsource mirror xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=408 l=4 nf=34 ad=59.16 as=62.64 pd=417.9 ps=442.4

* fixed output fingers, B = 55 units
xoutput out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=55 m=55 ad=0.812 as=0.812 pd=6.18 ps=6.18

* switched output fingers
* Every finger conducts at every code, so the output diode current and g_out do not move with the code.
xog3 out og3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=8 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
xog2 out og2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=4 m=4 ad=0.812 as=0.812 pd=6.18 ps=6.18
xog1 out og1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=2 m=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xog0 out og0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=1 m=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* servo reference diode, 8 units at 10 uA, so a unit runs at 1.25 uA like the fed-back units
* Drawn as one more interleaved group of the unit array, so that it shares the centroid of the units whose level it sets.
xref_diode unitref unitref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=3 nf=1 mult=8 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* output diode, 14 fingers of the input's 24/1 at its current density, so gm_in/g_out is the current ratio
* L 1 as on the input, which quarters the diode's flicker noise against 12/0.5 fingers.
* n-well on out, otherwise the body effect would move g_out with the level and vdd would reach out through the well
xdiode vss vss out out sky130_fd_pr__pfet_01v8 w=336 l=1 nf=14 ad=48.72 as=55.68 pd=340.1 ps=388.8

* hold filter, 400 kohm and 50 pF (20 us)
* A held finger follows mirror by 1/(2 pi f tau) at 500 kHz, which would shrink the span, so tau is at least 20 us.
* Kept with the larger units, because the 15 held gates add only about 0.6 pF to the 50 pF.
* The capacitor returns to vdd so that a held finger keeps its source-gate voltage under supply ripple.
xhold_res mirror hold vss sky130_fd_pr__res_high_po w=0.35 l=430
xhold_cap hold vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=40 m=40
.ends scrim_load
