scrim-preamp start-up after a supply ramp
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vsquid squid 0 dc 0

.control
tran 0.2u 1m 0 1u uic
meas tran out_210u find v(out) at=210u
meas tran out_final find v(out) at=1m
let error = 100*abs(out_210u - out_final)/out_final
echo "error_pct = $&error"

* servo gate, which must slew from near vdd after the ramp
meas tran xgate_10u find v(xdut.xgate) at=10u
meas tran xgate_210u find v(xdut.xgate) at=210u
meas tran xgate_final find v(xdut.xgate) at=1m
.endc
.end
