* scrim-preamp input device

.subckt scrim_input fold in source vss
* 240 fingers of 24/1 keep the 24 squares of gate poly of a 12/0.5 finger, and so its gate resistance, with four times the gate area against flicker noise.
* 1.39 mA at tt and W/L 5760 sits near weak inversion with gm near 21 mS.
* The n-well is tied to source so that vdd ripple has no body path.
* vss only reaches the substrate ring around the well.
xin fold in source source sky130_fd_pr__pfet_01v8 w=5760 l=1 nf=240 ad=835.2 as=842.2 pd=5830 ps=5878
.ends scrim_input
