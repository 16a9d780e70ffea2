scrim-preamp supply rejection at 1 MHz and over frequency
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 dc {vdd} ac 0
vsquid squid 0 dc 0 ac 1

.control
* signal gain
ac lin 3 0.99meg 1.01meg
let signal_db = db(v(out))
meas ac gain_1m_db find signal_db at=1meg

* supply-to-output gain
alter vsquid acmag=0
alter vdd acmag=1
ac lin 3 0.99meg 1.01meg
let supply_db = db(v(out))
meas ac supply_1m_db find supply_db at=1meg

let psrr = ac1.gain_1m_db - ac2.supply_1m_db
echo "psrr_1m_db = $&psrr"

* rejection over frequency for the datasheet
alter vdd acmag=0
alter vsquid acmag=1
ac dec 20 1k 1g
let signal_sweep = v(out)
alter vsquid acmag=0
alter vdd acmag=1
ac dec 20 1k 1g
let psrr_sweep = db(ac3.signal_sweep) - db(v(out))
wrdata psrr_sweep.txt psrr_sweep

* in-band rejection, where the tail path dominates
meas ac psrr_100k find psrr_sweep at=100k
echo "psrr_100k_db = $&psrr_100k"

.endc
.end
