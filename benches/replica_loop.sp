scrim-preamp replica loop gain
.include cells/scrim_core.spice
.include benches/board.spice

* macro blocks, with the replica loop opened at the reference sink's gate in the fold
xcore in out bypass vdd 0 casc sinkg xgate mirror trim3 trim2 trim1 trim0 unitref rfold sink_gate scrim_core
xbias vdd 0 iref bypass casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias
xservo vdd 0 mirror unitref servo_tail xgate scrim_servo
xcascode_bias vdd 0 pbias casc scrim_cascode_bias
vbreak sink_gate gref dc 0 ac 1

vdd vdd 0 {vdd}
vsquid squid 0 dc 0

.control
ac dec 20 1 1g
let loop = -v(gref)/v(sink_gate)
wrdata replica_loop.txt loop
.endc
.end
