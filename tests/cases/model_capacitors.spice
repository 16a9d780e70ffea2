* extracted core and one of its blocks, wiring capacitors only

.subckt core in out mirror vss
X0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
C0 mirror out 30f
c1 out mirror 3.5e-15
C2 mirror vss 100f
C3 vss mirror 0.4p
C4 out vss 150f
C5 in vss 1p
.ends core

.subckt block mirror out vss
C0 mirror out 32f
C1 mirror vss 380f
C2 out vss 140e-15
.ends block
