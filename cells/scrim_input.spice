* scrim-preamp input device

.subckt scrim_input fold in source vss
* 240 fingers of 12 um keep the poly gate resistance near 0.4 ohm, and L 0.5 halves gds against 0.35 at the same gm.
* 1.36 mA at W/L 5760 sits near weak inversion with gm of 19 to 22 mS.
* The n-well is tied to source so that vdd ripple has no body path.
* vss only reaches the substrate ring around the well.
xin fold in source source sky130_fd_pr__pfet_01v8 w=2880 l=0.5 nf=240 ad=417.6 as=421.1 pd=2950 ps=2974
.ends scrim_input
