* scrim-preamp load servo

.subckt scrim_servo vdd vss mirror unitref servo_tail xgate
* The reference diode at unitref, 8 load units at 10 uA, is drawn inside the load array (scrim_load).

* input pair, 8/8 at 1.1 uA a side
* mirror falls to 0.83 V at ss, 0 C, 1.62 V, so the pair is wide enough to leave its tail saturated there (68 mV of margin).
xpair_sense sense mirror servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_ref xgate unitref servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
xload_diode sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out xgate sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends scrim_servo
