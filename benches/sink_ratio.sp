scrim-preamp fold sink transconductance against the input's
.include cells/scrim_core.spice
.include benches/board.spice

* macro blocks, with a series source in the sink gate line
xcore in out bypass vdd 0 casc sinkg_core xgate mirror trim3 trim2 trim1 trim0 unitref rfold gref scrim_core
xbias vdd 0 iref bypass casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias
xservo vdd 0 mirror unitref servo_tail xgate scrim_servo
xcascode_bias vdd 0 pbias casc scrim_cascode_bias
vsink sinkg_core sinkg dc 0 ac 0

vdd vdd 0 {vdd}
vsquid squid 0 dc 0 ac 1

.control
* input gate-source voltage to output
ac lin 1 500k 500k
let input_path = mag(v(out)/(v(in) - v(bypass)))

* sink gate to output
alter vsquid acmag=0
alter vsink acmag=1
ac lin 1 500k 500k
let sink_path = mag(v(out)/v(sinkg_core))

* Both currents enter fold and take the same path to out, so the ratio of the paths is Gm_sink/gm_in.
let gm_ratio = ac2.sink_path/ac1.input_path
echo "gm_ratio = $&gm_ratio"
.endc
.end
