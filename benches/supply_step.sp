scrim-preamp recovery from a supply step
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

* hold the reference current, so that only the supply moves
.param iref_follows=0

* 50 mV step with a 1 ns edge at 20 us
vdd vdd 0 pwl(0 {vdd} 20u {vdd} 20.001u {vdd+0.05})
vsquid squid 0 dc 0

.control
tran 20n 100u
meas tran out_before find v(out) at=19u
meas tran out_low min v(out) from=20u to=100u
meas tran out_high max v(out) from=20u to=100u
wrdata supply_step.txt v(out)
.endc
.end
