* scrim-preamp macro

.subckt scrim_preamp in out bypass iref trim3 trim2 trim1 trim0 vdd vss
xcore in out bypass vdd vss casc sinkg xgate mirror trim3 trim2 trim1 trim0 unitref rfold gref scrim_core
xbias vdd vss iref bypass casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias
xservo vdd vss mirror unitref servo_tail xgate scrim_servo
xcascode_bias vdd vss pbias casc scrim_cascode_bias
.ends scrim_preamp
