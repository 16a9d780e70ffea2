* scrim-preamp trim array

* one binary group: n fed-back and n output fingers, each gate on mirror or hold
.subckt scrim_trim_group vdd vss mirror hold out bit bitb feedback_gate output_gate
* fed-back side, on mirror while the bit is low
xfb_on feedback_gate bitb mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_onp feedback_gate bit mirror vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_off feedback_gate bit hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_offp feedback_gate bitb hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output side, on mirror while the bit is high
xout_on output_gate bit mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_onp output_gate bitb mirror vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_off output_gate bitb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_offp output_gate bit hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement
xinv_n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p bitb bit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends scrim_trim_group

.subckt scrim_trim vdd vss mirror hold out trim3 trim2 trim1 trim0
xgroup3 vdd vss mirror hold out trim3 trim3b fb3 og3 scrim_trim_group
xgroup2 vdd vss mirror hold out trim2 trim2b fb2 og2 scrim_trim_group
xgroup1 vdd vss mirror hold out trim1 trim1b fb1 og1 scrim_trim_group
xgroup0 vdd vss mirror hold out trim0 trim0b fb0 og0 scrim_trim_group

* unit fingers, the same 0.84/1 as the fixed load, repeated rather than drawn as one wide device so that every weight is exact
* Every finger conducts at every code, so the output diode current and g_out do not move with the code.
xfb3 mirror fb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb2 mirror fb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb1 mirror fb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb0 mirror fb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog3 out og3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog2 out og2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog1 out og1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xog0 out og0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends scrim_trim
