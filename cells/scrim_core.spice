* scrim-preamp core

.subckt scrim_core in out bypass vdd vss casc sinkg xgate mirror trim3 trim2 trim1 trim0
xinput fold in bypass scrim_input
xfold fold mirror casc sinkg vss scrim_fold
xload vdd mirror hold xgate out vss scrim_load
xtrim vdd vss mirror hold out trim3 trim2 trim1 trim0 scrim_trim
.ends scrim_core
