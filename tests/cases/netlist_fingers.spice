* three fingers of one device, one with its drain and source the other way round, and a resistor between them
.subckt block d g s vdd vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 d g 1k
X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.58
+ ps=5.16 w=2 l=0.5 nf=2
X4 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2u l=4u
X6 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2u l=4u
X7 g vss sky130_fd_pr__res_high_po_0p35 l=53
.ends
.subckt other d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends
