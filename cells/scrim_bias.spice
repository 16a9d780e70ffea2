* scrim-preamp bias

.subckt scrim_bias vdd vss iref source casc sinkg xgate pbias unitref servo_tail gref rfold
* reference mirror, 2.5 uA fingers of 2/4
* Low-voltage cascode: the mirror gates hang on the iref pin and every lower drain sits near 0.3 V.
xref_cas iref ncas nref vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xref nref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* tail leg, 30 uA
xtl_cas tailref ncas ntl vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xtl ntl iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* current-source leg, 10 uA
xxl_cas xref ncas nxl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xxl nxl iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* unit reference leg, 10 uA
xul_cas unitref ncas nul vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xul nul iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* servo tail leg, 2.25 uA from 0.9 of a reference finger, without a cascode to leave the pair its headroom
* Less than half the earlier 5 uA lowers the pair's gm, and the servo's crossover at ff, 0 C falls from 25 to 14 kHz, because its high-pass edge adds to the bypass's.
* At 42.3 nF and code 15 f_low is then 89.5 kHz there. Less current still would slew the 600 pF too slowly for the start-up row.
xsl servo_tail iref vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=4 nf=1 ad=0.522 as=0.522 pd=4.38 ps=4.38

* pmos bias leg, 10 uA
* Left without a cascode so that it conducts before ncas exists, which starts the mirror.
xpl pbias iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* cascode gate of the mirror, one 5 uA pmos unit into a long diode
xncas_supply ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos bias diode, two 5 uA units
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail diode, one tail unit of four fingers (ratio 48)
xtail_diode tailref tailref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* tail gate filter, 50 kohm into 194 pF to vdd (9.7 us)
* Mostly pfet gate capacitance, because MIM alone would be larger than the core. A unit of w=100 l=20 holds
* 10.78 pF at the tailg bias (tt, 1.13 V), well under its oxide figure, and each 24 x 29.5 MIM unit drawn over
* the units adds 1.43 pF, so 14 units and 30 MIM give the 194 pF of the former 18 units alone.
xtail_res tailref tailg vss sky130_fd_pr__res_high_po w=0.35 l=53
xtail_cap vdd tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=4 mult=14 m=14 ad=14.5 as=21.75 pd=101.16 ps=151.74
xtail_mim tailg vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=29.5 mult=30 m=30

* tail, 192 fingers of 15/2.5, 1.39 mA at tt with Vdsat near 0.2 V, 3% under 48 times its 30 uA leg because its drain sits nearer vdd than the diode's
* Not cascoded because source sits 0.5 V under vdd at ss, 0 C, 1.62 V.
* The tail's output conductance sets the in-band supply rejection, because the external bypass holds source while vdd
* moves. L 2.5 instead of 1 gives about 5 dB more at 100 kHz at the same W/L.
* The long channel also keeps the current steady over temperature. Source falls 0.15 V from 0 C to 85 C, and a tail of
* L 0.5 rose 12% in current with it, which moved the gain by 0.5 dB.
xtail source tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2880 l=2.5 nf=192 ad=417.6 as=421.95 pd=2935.68 ps=2966.26

* tail replica, one tail unit into a 5-finger copy of the input device
* The copy holds the replica drain at the input's source level, so channel-length modulation and supply cancel.
xtail_replica rsource tailg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xinput_copy rfold vss rsource rsource sky130_fd_pr__pfet_01v8 w=120 l=1 nf=5 ad=20.88 as=20.88 pd=145.74 ps=145.74

* cascode reference, 5 uA from one pmos unit through a 1:48 cascode replica
xcref gref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_replica gref casc rfold vss sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98

* The reference sink (four sink fingers and one resistor unit, ratio 48) is drawn inside the fold's arrays, so that it
* shares their centroid. It takes rfold and gref as ports of the core, and sits at the fold level while the sink copies
* tail plus cascode reference.
* loop pole of the replica, also a first filter for the sink gate
xgref_cap vss gref vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=4 mult=1 m=1 ad=14.5 as=21.75 pd=101.16 ps=151.74

* sink gate filter, 50 kohm into 275 pF (14 us)
* Sink gate noise reaches fold times the mirror ratio, so a small resistor and a large capacitor are used.
* A unit holds 15.18 pF at the sinkg bias (tt, 1.02 V) and each 24 x 29.5 MIM unit over the units 1.43 pF.
xsink_res gref sinkg vss sky130_fd_pr__res_high_po w=0.35 l=53
xsink_cap vss sinkg vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=4 mult=15 m=15 ad=14.5 as=21.75 pd=101.16 ps=151.74
xsink_mim sinkg vss sky130_fd_pr__cap_mim_m3_1 w=24 l=29.5 mult=33 m=33

* current-source gate, a 1:17 copy of the load's current-source fingers
* The servo pulls xgate through 3 Mohm, twice the earlier 1.5 Mohm, for a loop gain near 75 at ff, 0 C with the smaller pair current. The 371 pF sets its crossover near 15 kHz.
* A unit holds 11.93 pF at the xgate bias (tt, 1.08 V) and each 27.4 x 29.5 MIM unit over the units 1.63 pF,
* so 27 units and 30 MIM give 371 pF. The MIM holds its value while xgate leaves vdd at power-up, where the MOS units
* are depleted, so 60 MIM (420 pF) left the output 1.03% from its final value after 200 us at ss_hot with iref 10% low.
* At 30 f_low at 42.3 nF, code 15 and ff, 0 C is 89.1 kHz on the schematic, and without MIM it passes 90.
xxdiode xref xref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xx_res xref xgate vss sky130_fd_pr__res_high_po w=0.35 l=3230
xx_cap vdd xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=20 nf=4 mult=27 m=27 ad=14.5 as=21.75 pd=101.16 ps=151.74
xx_mim xgate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=29.5 mult=30 m=30
.ends scrim_bias
