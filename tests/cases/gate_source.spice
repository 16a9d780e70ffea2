* two fingers with their sources and well on one net, in the form of Magic's resistance extraction
.subckt flat fold in source vss
X0 fold in source.t1 source.t2 sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X1 source.t3 in fold source.t4 sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 source source.n1 0.1
R1 source.n1 source.t1 1
R2 source.n1 source.t3 1
R3 source.n1 source.t2 100
R4 source.n1 source.t4 100
R5 fold.n1 fold 0.2
.ends
