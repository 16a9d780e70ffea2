scrim-preamp 500 kHz tone at code 8
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0 sin(0 100u 500k)

.control
* skip the first 14 us, which hold the bypass transient
tran 50n 30u 14u 50n
wrdata tone.txt v(out) v(squid)
.endc
.end
