* scrim-preamp load servo

.subckt scrim_servo vdd vss mirror unitref servo_tail xgate
* reference diode, 9 load units at 10 uA, so a unit runs at 1.11 uA and the output at 78 uA
xref_diode unitref unitref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.56 l=1 nf=9 ad=1.096 as=1.096 pd=10.16 ps=10.16

* input pair, 1/8 in strong inversion at 2.5 uA a side
* A low gm per current lets the 5 uA tail slew xgate within 50 us while the loop stays near 10 kHz.
* lvt because the pair sources sit near 0.3 V at ss, 0 C, 1.62 V
xpair_sense sense mirror servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_ref xgate unitref servo_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load
xload_diode sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out xgate sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends scrim_servo
