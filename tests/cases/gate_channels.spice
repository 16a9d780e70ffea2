* two channel bodies on the gate net and a source piece, in the form of Magic's resistance extraction
.subckt gate_channels d g s b
X0 g.t1 g.t2 sky130_fd_pr__res_generic_po w=0.5 l=12
X1 g.t3 a_10_20# sky130_fd_pr__res_generic_po
+ w=0.5 l=12
R0 g g.n1 0.25
R1 g.n1 g.t1 40
R2 g.n1 g.t2 40
R3 g g.t3 60
R4 s s.n1 0.1
.ends
