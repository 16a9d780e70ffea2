scrim-preamp tail replica tracking
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0

.control
op
let source_offset = 1000*abs(v(xdut.xbias.rsource) - v(bypass))
let drain_offset = 1000*abs(v(xdut.rfold) - v(xdut.xcore.fold))
echo "source_offset_mv = $&source_offset"
echo "drain_offset_mv = $&drain_offset"
.endc
.end
