scrim-preamp input noise at 500 kHz
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0 ac 1

.control
* KLU gives wrong .noise results, so the sparse solver is forced
option sparse
noise v(out) vsquid lin 1 500k 500k 1
setplot noise1
let en = inoise_spectrum*1e9
echo "en_500k = $&en"
let gain = onoise_spectrum/inoise_spectrum
echo "noise gain at 500 kHz: $&gain"

* keep every device's share for make noise-sources
print all > noise_sources.txt

* density over frequency for the datasheet
noise v(out) vsquid dec 10 1k 100meg
* The sweep's spectrum is the second spectrum plot, after the 500 kHz point's.
setplot noise2
let en_sweep = inoise_spectrum*1e9
wrdata noise_sweep.txt en_sweep
.endc
.end
