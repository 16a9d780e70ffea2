scrim-preamp band edges and peaking
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0 ac 1

.control
ac dec 40 1k 1g
let gain_db = db(v(out))
wrdata ac_gain.txt gain_db
.endc
.end
