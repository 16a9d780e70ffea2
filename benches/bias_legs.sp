scrim-preamp bias legs against the reference current
.include cells/scrim_bias.spice

* reference current, and the nets that other blocks hold, at their levels in the macro
vdd vdd 0 {vdd}
iiref 0 iref dc 20u
vsource source 0 dc {vdd-0.74}
vunitref unitref 0 dc {vdd-0.68}
vservo_tail servo_tail 0 dc 0.5
vxgate xgate 0 dc {vdd-0.72}
vcasc casc 0 dc 1.35

* reference sink, as the fold draws it
xsink_ref rfold gref ref_source 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xsink_ref_res ref_source 0 0 sky130_fd_pr__res_high_po w=1.41 l=38
xbias vdd 0 iref source casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias

.control
op
let tail_ratio = i(vsource)/20u
let unit_ratio = -i(vunitref)/20u
let servo_tail_ratio = -i(vservo_tail)/20u
echo "tail_ratio = $&tail_ratio"
echo "unit_ratio = $&unit_ratio"
echo "servo_tail_ratio = $&servo_tail_ratio"
.endc
.end
