scrim-preamp bias levels for the model's block benches

* trim bits of the code
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* bias blocks on their own, iref fed as on the bench board
vdd vdd 0 dc {vdd}
giref 0 iref vdd 0 {i_reference/vdd}
riref iref 0 1meg
ciref iref 0 1p
xbias vdd 0 iref source casc sinkg xgate pbias unitref servo_tail gref rfold scrim_bias
xcascode_bias vdd 0 pbias casc scrim_cascode_bias
xservo vdd 0 mirror unitref servo_tail xgate scrim_servo

* input and fold copies on the tail and the gate levels, the cascode's drain on mirror
xinput_f fold 0 source 0 scrim_input
xfold_f fold mirror_f casc sinkg 0 rfold gref scrim_fold
emirror_f mirror_e 0 mirror 0 1
vcascode_f mirror_e mirror_f dc 0

* load copy at the code, sinking the fold copy's cascode current, closes the servo loop
xload_l vdd mirror hold xgate out 0 fb3 fb2 fb1 fb0 og3 og2 og1 og0 unitref scrim_load
xtrim_l vdd 0 mirror hold t3 t2 t1 t0 fb3 fb2 fb1 fb0 og3 og2 og1 og0 scrim_trim
vt3 t3 0 dc {bit3*vdd}
vt2 t2 0 dc {bit2*vdd}
vt1 t1 0 dc {bit1*vdd}
vt0 t0 0 dc {bit0*vdd}
fcascode_l mirror 0 vcascode_f 1

.end
