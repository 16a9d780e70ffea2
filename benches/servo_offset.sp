scrim-preamp servo input offset
.include cells/scrim_servo.spice

* pair tail and reference level as the bias block and the load set them
vdd vdd 0 {vdd}
itail servo_tail 0 dc 2.25u
vunitref unitref 0 dc {vdd-0.68}
voffset mirror unitref dc 0
vxgate xgate 0 dc {vdd-0.72}
xservo vdd 0 mirror unitref servo_tail xgate scrim_servo

.control
* offset where the output current into xgate's level is zero
dc voffset -20m 20m 0.1m
meas dc offset when i(vxgate)=0
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
.endc
.end
