scrim-preamp fold level set by the cascode bias
.include cells/scrim_cascode_bias.spice

* pmos bias diode at 10 uA, as in the bias block
vdd vdd 0 {vdd}
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
ipbias pbias 0 dc 10u
xcascode_bias vdd 0 pbias casc scrim_cascode_bias

* fold cascode at its 230 uA, drain on the mirror level
xcascode mirror casc fold 0 sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
vmirror mirror 0 dc {vdd-0.68}
ifold fold 0 dc 230u

.control
op
let fold_v = v(fold)
let casc_v = v(casc)
echo "fold_v = $&fold_v"
echo "casc_v = $&casc_v"
.endc
.end
