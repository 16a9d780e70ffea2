* two gate fingers and one other device, in the form of an extraction
.subckt dut d g s b
X0 d__p1 g__p1 s__p1 b__p2 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.5
X1 d__p3 g__p2 s
+ b sky130_fd_pr__pfet_01v8 w=12 l=0.5
X2 d other s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 g g__p1 0.5
Rw1 g g__p2 0.5
Cw0 g 0 1p
.ends dut
