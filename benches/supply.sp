scrim-preamp idle supply current
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0

.control
tran 0.1u 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd = -idd_avg*1e3
echo "idd_ma = $&idd"
.endc
.end
