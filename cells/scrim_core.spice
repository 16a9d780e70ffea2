* scrim-preamp core

.subckt scrim_core in out bypass vdd vss casc sinkg xgate mirror trim3 trim2 trim1 trim0 unitref rfold refg
xinput fold in bypass vss scrim_input
xfold fold mirror casc sinkg vss rfold refg scrim_fold
xload vdd mirror hold xgate out vss fb3 fb2 fb1 fb0 og3 og2 og1 og0 unitref scrim_load
xtrim vdd vss mirror hold trim3 trim2 trim1 trim0 fb3 fb2 fb1 fb0 og3 og2 og1 og0 scrim_trim
.ends scrim_core
