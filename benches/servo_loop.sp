scrim-preamp servo loop gain
.include cells/scrim_core.spice
.include benches/board.spice

* macro blocks, with the servo opened between mirror and its sense input
* The sense input is a gate, so the series source breaks the loop without loading either side.
xcore in out bypass vdd 0 casc sinkg xgate mirror trim3 trim2 trim1 trim0 unitref rfold gref scrim_core
xbias vdd 0 iref bypass casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias
xservo vdd 0 sense unitref servo_tail xgate scrim_servo
xcascode_bias vdd 0 pbias casc scrim_cascode_bias
vbreak sense mirror dc 0 ac 1

vdd vdd 0 {vdd}
vsquid squid 0 dc 0

.control
ac dec 20 1 100meg
let loop = -v(mirror)/v(sense)
wrdata servo_loop.txt loop
.endc
.end
