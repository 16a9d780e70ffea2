* scrim-preamp trim switches

* one bit: the gates of its fed-back group on mirror while the bit is low, of its output group while it is high
.subckt scrim_trim_bit vdd vss mirror hold bit feedback_gate output_gate
* fed-back group
xfb_on feedback_gate bitb mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_onp feedback_gate bit mirror vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_off feedback_gate bit hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_offp feedback_gate bitb hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output group
xout_on output_gate bit mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_onp output_gate bitb mirror vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_off output_gate bitb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_offp output_gate bit hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement
xinv_n bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p bitb bit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends scrim_trim_bit

.subckt scrim_trim vdd vss mirror hold trim3 trim2 trim1 trim0 fb3 fb2 fb1 fb0 og3 og2 og1 og0
xbit3 vdd vss mirror hold trim3 fb3 og3 scrim_trim_bit
xbit2 vdd vss mirror hold trim2 fb2 og2 scrim_trim_bit
xbit1 vdd vss mirror hold trim1 fb1 og1 scrim_trim_bit
xbit0 vdd vss mirror hold trim0 fb0 og0 scrim_trim_bit
.ends scrim_trim
