* scrim-preamp bench fixture

* device under test
xdut in out bypass iref trim3 trim2 trim1 trim0 vdd 0 scrim_preamp

.include benches/board.spice
