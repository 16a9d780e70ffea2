* scrim-preamp bench board

* trim code
.param code=8
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SQUID source resistance
rsquid squid in 10

* tail bypass, 47 nF with its ESR and ESL
.param bypass_c=47n bypass_esr=50m
cbypass bypass bypass_esr {bypass_c}
rbypass_esr bypass_esr bypass_esl {bypass_esr}
lbypass bypass_esl 0 1n

* reference current from a bench source with 1 Mohm and 1 pF
* It follows vdd so that the pin is never driven while the macro is unpowered.
* iref_scale moves it to the ends of its tolerance. iref_follows=0 holds it instead, for a supply step.
.param iref_scale=1 iref_follows=1
giref 0 iref vdd 0 {iref_follows*iref_scale*20u/vdd}
iiref 0 iref dc {(1-iref_follows)*iref_scale*20u}
riref iref 0 1meg
ciref iref 0 1p

* trim pins through 1 kohm, driven at the supply level
etrim3 trim3_drive 0 vdd 0 {bit3}
etrim2 trim2_drive 0 vdd 0 {bit2}
etrim1 trim1_drive 0 vdd 0 {bit1}
etrim0 trim0_drive 0 vdd 0 {bit0}
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* next stage
cnext out 0 2p
