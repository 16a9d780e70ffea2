# Design failures

Each note gives what failed, the cause and the fix. Figures come from the schematic, from `signoff sim` at the corner named.

## Sink noise 2.2 nV/rtHz in the first cut

The first cut gave 2.21 nV/rtHz at tt. The fold sink (nfet_01v8, 144/2, not degenerated) contributed 1.6 nV/rtHz of flicker noise referred to the input, more than the input device itself. The sink now has 96 fingers of 12/4 (4600 um2) and a 120 ohm poly degeneration, which suppresses its channel and flicker noise about five times in power. The noise at tt fell to 1.26 nV/rtHz.

## Sink in triode at tt

The cascode gate sat at 1.15 V, so `fold` settled at 0.43 V, under the sink's saturation voltage. Its gds rose to 0.9 mS and the current split fell to 0.82. The cascode bias was raised and later rebuilt (see the temperature drift below).

## Gain spread of 2.3 dB over mismatch

With the code chosen at 27 C, the held gain over the 20-sample mismatch run spread from 22.2 to 33 dB at 0 C. The output current was the difference of the cascode current and the current-source fingers, and the cascode current is itself the difference of the sink and input currents, so a 2% error of the 12/0.5 tail replica moved the output current by about 40%. A servo now compares `mirror` with a reference diode of nine load units and drives the current-source gate, so the unit current follows the reference and not the differences.

## Servo too weak for the worst sample

With a loop gain near 5, sample 13 still came out 3.5 dB high at code 8, outside the trim's reach, and drifted by 1.2 dB to 0 C. The servo now drives the current-source gate through 1.5 Mohm into 600 pF with an 8/8 input pair on a 5 uA tail, a loop gain estimated near 70 with the crossover near 13 kHz. The held gain over mismatch now spreads from 23.71 to 24.28 dB at tt.

## Gain drift of 0.48 dB from 27 C to 85 C

The cascode gate came from a long strong-inversion diode, while the cascode runs in weak inversion, so `fold` rose by 80 mV towards 85 C as the input source fell by 100 mV. The input's gds doubled and the current split fell from 0.92 to 0.87. The cascode gate is now a copy of the cascode at its current density standing on a 110 kohm level resistor, and `fold` stays between 0.56 and 0.60 V from 0 to 85 C at tt.

## Uneven trim steps at ss

At ss the step from code 7 to 8 was 0.302 dB while single-unit steps were 0.27 dB. The binary groups were drawn as one multi-finger device each, which does not carry exactly n times the current of a single-finger unit. Every group is now n repeated unit devices, and the largest step is 0.278 to 0.290 dB over the three corners.

## Trim span 3.99 dB at ff

At 85 C the mirror node carries extra conductance worth about six units, mostly from the current-source fingers, which shrank the span below 4.0 dB. The current-source fingers are now 12/4 instead of 6/2 and the fixed groups hold 52 units instead of 55. The span is now 4.07 dB at ff and 4.29 dB at ss.

## Reference pin at 1.55 V

A stacked-diode cascode mirror put the `iref` pin at 1.55 V, so the bench source lost 1.55 uA into its 1 Mohm and the cascoded legs had no compliance at 1.62 V. The mirror is now a low-voltage cascode with its gates on the pin (0.75 V).

## Trim search ran at the corner temperature

The trim bench set the temperature once and then called `reset` for each code, which restores the deck's temperature. The search therefore ran at the corner's temperature and the held gain equalled the searched one. The temperature is now set after every `reset`.

## Noise target at tt missed

The noise at tt is 1.26 nV/rtHz on the schematic, above the 1.2 nV/rtHz aimed for at typical, though within the specification's 1.5 nV/rtHz at every corner (1.42 nV/rtHz at ff). The input device (0.8 nV/rtHz thermal, 0.4 nV/rtHz flicker) and the degenerated sink dominate. More input current would raise gm but also f_low, which is 79 kHz at ff, 0 C. This stays open.

## Noise stretch target of 1.1 nV/rtHz at tt

The stretch row asks for 1.1 nV/rtHz at tt, and the extracted core gave 1.188 nV/rtHz (1.383 at ff_hot_low_supply). In a `.noise` at tt on the schematic the input device gave 213.5 of the 369 e-18 V^2/Hz at the output at 500 kHz, 39.1 of it flicker, so nearly all of the excess above the white floor has to go.

1. The input device became 240 fingers of 24/1 in place of 12/0.5, four times the gate area at the same W/L. Its flicker at the output fell from 39.1 to 15.1 e-18 V^2/Hz (schematic, tt), less than the quarter that the area alone gives, and gm stayed within 0.5% at tt, ff_cold and ff_hot_low_supply. The noise on the extracted core (capacitance only) fell to 1.129 nV/rtHz at tt and 1.325 at ff_hot_low_supply (`signoff sim signoff/preamp.toml noise`), so the target stayed missed.
2. With the drawn wiring of the input now in the noise testbench (see below), the well under each row was fed only from the sides of its n-tap ring, whose top and bottom were local interconnect alone. Its noise reached the drains through the body effect and gave 2.73 ohm in series with the input at tt, and the noise was 1.154 nV/rtHz. The rings are now strapped on metal1 all round, which leaves 0.49 ohm for the source and well and 0.68 ohm for the gate, and the noise is 1.137 nV/rtHz at tt and 1.332 at ff_hot_low_supply on the extracted core with the wiring.
3. On a copy, 320 fingers of 24/1 (W/L 7680 at the same current) raised gm to 24.7 mS at ff_cold and gave 1.090 nV/rtHz at tt and 1.277 at ff_hot_low_supply, with the wiring, f_low at 88.3 kHz at ff_cold and 0.67 ohm of gate resistance at ss. It is not taken in this design, because the output diode must follow the input's current density and the tail replica's copy must keep 1/48 of its W/L, and both sit in other cells.

The target stays missed at 1.137 nV/rtHz. After the input, the largest shares at tt on the schematic are the 10 ohm source (45.1 e-18 V^2/Hz), the sink's 180 ohm (37.9), the sink device (20.8, 8.3 of it flicker), the output diode (13.7) and the current-source fingers (10.8).

## Replica source offset after the input's new length

With the input device at L 1 its source sits 30 to 50 mV higher than at L 0.5, and the tail replica's copy of the input, still five fingers of 12/0.5, left its source 37.8 mV from the input's at tt (replica testbench, schematic) against 20 mV. The copy is now five fingers of 24/1, and the offset is at most 0.27 mV over the corners.

## Gate resistance read in the default extraction style

The rg testbench took the gate's end poly, contacts and local interconnect from Magic's default extraction style at every corner and subtracted Magic's lumped channel with negative resistors of about 190 ohm a finger. Extracted in Magic's ngspice(hrhc) style, the slow corner's own, the same deck gave 0.964 ohm at ss against 0.874 and the limit of 1.0. The testbench now extracts the gate net alone in the corner's style (ngspice(hrhc) at ss, ngspice(lrlc) at ff), with every gate region made the body of a poly resistor, and adds each finger's channel at the kit's poly of the corner as a line of 32 slices. The drawn 24/1 fingers give 0.68 ohm at tt, 0.82 at ss and 0.57 at ff (`signoff run signoff/core.toml`), and the fault with one contacted end 2.61 ohm at ss.

## Source wiring unseen by the noise runs

`bypass` left the input's source bus on 80 um of 4 um metal3, about 1.1 ohm in the source path, and no run saw it because the core is extracted with capacitance only. The input block now carries a metal4 source plane over its whole area, and `bypass` is labelled on it at the core's left edge. With the whole core extracted with resistance (`parasitics = "rc"`), `signoff sim` at tt took 56 s of CPU time for the extraction against 12 s, 365 s for the noise testbench against 17 s and 260 s for the ac testbench against 14 s, each with its extraction. The trim search at 27 C had not finished the first of its six codes after 9 minutes, against 16 s for the whole search. CI would then run far past 90 CPU minutes, so the core stays extracted with capacitance only, and the noise testbench measures the input's gate, source and well networks in the corner's own extraction style and puts their sum in series with the source. That adds about 15 s of CPU time a run. At tt the noise is 1.137 nV/rtHz with the wiring and 1.129 without it. The whole core extracted with resistance gives 1.144, because Magic lumps each finger's channel at its centre, which holds a quarter of the channel's resistance where the distributed channel gives a twelfth.

## Servo tail out of saturation at ss

With a 1/8 input pair, the servo's tail sat 0.07 V above vss at ss, 0 C, 1.62 V, under its 0.17 V saturation voltage, and carried half its 5 uA. The pair is now 8/8, and `make headroom` shows the tail 0.06 V above saturation there.

## Current-source fingers near triode at ff

At ff, 85 C the 17 current-source fingers of 12/4 needed a source-gate voltage of 0.73 V against 0.46 V on the load units, so they sat 0.08 V from triode. Their conductance at `mirror` rose when hot and cut the trim span to 4.07 dB. The fingers are now 34 of 12/4, which leaves 0.20 V of margin there, and the span at ff is 4.23 dB (`signoff run signoff/preamp.toml`, schematic).

## Held gain drift from the tail

With the tail at 12/0.5, the input current rose 12% from 0 C to 85 C at ss (1.18 to 1.32 mA), because `source` falls by 0.15 V as the input threshold falls and the short tail's current follows its source-drain voltage. The output current rose only 5%, so gm_in/g_out and the held gain rose by up to 0.48 dB over the temperature range. The tail, its diode and its replica are now L 1 at the same W/L, and the gain moves by at most 0.15 dB from 27 C to either end at tt, ss and ff.

## Noise of 1.47 nV/rtHz at the low-supply hot crossing

At ff, 85 C, 1.62 V the noise was 1.47 nV/rtHz. The fold sink and its 120 ohm gave 23% of the output noise power, and the 6/0.15 cascode added about 3 nV/rtHz of flicker noise at the output through the fold impedance. The sink is now 192 fingers of 12/2 on 180 ohm, with the same drop but a lower Vdsat, and the cascode is 20/0.5 fingers. The tail leg was also raised to 30 uA, with the unit current raised to 1.25 uA to keep the code-8 gain near 24 dB. The figure there is now 1.40 nV/rtHz on the schematic.

## High-poly resistors extracted as plain poly in the core

The first core layout failed LVS with every res_high_po read back as res_generic_po, although each block matched alone. The GDS of the core lacked the RPM marker (86/20) of its resistor subcells. Magic drops that marker when it writes the GDS of a cell that was drawn or written earlier in the same run, and metal5 in a parent has the same effect. `make layout` now saves the .mag files in one Magic run and writes each GDS from a fresh run, and the core uses no metal5.

## Vias too narrow for a cut

The trim bits and the trim-side channel wires were open in the first core LVS. Their via3 areas were inset inside 0.4 um tracks, which left too little room for Magic to place a cut. The via3 now covers the whole overlap of the two tracks.

## Servo fitted as one pole

The first model fitted the servo's transfer from `mirror` to `xgate` as one pole, exact at 500 kHz. At tt the block bench gave a lag of 91.5 degrees there, which no single pole can give, so the fit refused it. The servo is now an integrator with one pole (unity gain near 11 kHz, pole near 19 MHz at tt), fitted exactly at 500 kHz (`signoff sim signoff/preamp.toml model --corner tt`).

## Model supply rejection 3.9 dB high

With the supply path taken from the load, trim array, servo and bias blocks alone, with the reference current fixed and the tail's output held, the model gave 65.9 dB of supply rejection at tt against 62.0 dB on the transistors. The testbench's reference current follows vdd, and part of the tail's ripple current reaches the input device through the 47 nF. The supply bench now wires every block on the supply path as the macro does, with the testbench board's reference source, and the two figures agree within 0.2 dB at tt, ss and ff.

## One-step delay in the model's servo loop

The model first advanced the hold and servo states after `mirror`, from its previous value. At 32 samples a cycle that delay rotated the servo's admittance enough to move f_low by 5% and the 500 kHz gain by 0.04 dB, because the servo's loop gain at `mirror` is near 1 at f_low. The three states are now solved together in each step, and the gain at 500 kHz agrees within 0.001 dB at 32, 64 and 128 samples a cycle.

## Trim procedure refused every live part

Written as it first stood, the procedure waited 14 us after power-up and after each code, the time that the trim testbench discards when it restarts a code from its operating point. On a live part the bias and servo still settle then, so code 8 read 35.57 dB and the next code 39.48 dB at tt, and the part was refused (live testbench with the planted fault `no_powerup_wait`, which restores the 14 us wait). The procedure now waits 200 us from vdd and iref in range, the start-up row's time, and only 2 us after a code change. The live testbench trims the macro from 0 V on one transient and picks the trim testbench's code at every corner.

## Faulty trim pins passed the procedure

The first procedure checked only that the gain rose with the code, and only after its walk. With trim3 and trim0 crossed it accepted a part at code 14 with 23.78 dB although code 1 gave 24.10 dB, and a part with trim3 stuck high walked nine codes before it was refused. Every gain change is now checked against the nominal step as soon as it is measured, and the chosen code against its four one-bit neighbours, so these parts are refused within three codes in the procedure's tests on the model.

## Model rejection judged where it was fitted

The model lumped every supply path into one admittance at `out`, fitted at 1 MHz, where the rejection row judged it. At tt it read 15.1 dB too high at 100 kHz and 8.8 dB too low at 10 MHz. A tail term and a direct output term alone still left 4.7 dB at 100 kHz and 6.9 dB at 10 MHz, because the testbench's reference current follows vdd, so the bias blocks also put ripple on the cascode gate, the sink gate and `xgate`. The model now takes the supply current into the input's source node, into `mirror` and into `out`, each measured on its own blocks, and agrees within 0.7 dB at 100 kHz, 1 MHz and 10 MHz at every corner (`signoff sim signoff/preamp.toml model` at each corner, extracted leaf blocks).

## Model upper edge 10% high at ss

With the leaf blocks alone the model's f_high was 4 to 10% above the transistors'. Besides the 35 fF of core wiring on `mirror` and 10 fF on `out`, the switched groups' gates sit behind the trim switches, a pole of 78 MHz at ss and 216 MHz at tt. The model now carries the wiring read from the core's extraction, the mirror to out coupling and that lag, and f_high agrees within 2.1% at every corner.

## Good parts refused on the 7 to 8 step

With the half-step check, `make calibration` refused 1 to 7 good model parts in 400 at each corner, each on a step check and most on the step between codes 7 and 8, where all four groups switch. One reading has a sigma of about 0.034 dB at 100 MS/s, so a step between two readings carries about 0.048 dB of noise, and the carry step's own mismatch adds to it against a margin of 0.145 dB. Every part that the procedure trimmed stayed within 24 +/- 0.5 dB. The tone is now 300 uV, so a reading has a third of the noise (0.011 dB), and `make calibration` of 2026-12-23 22:40 UTC refused none of 400 parts at each corner and none of 2000 at ss_cold_low_passives. A larger tone was not taken, because the gain expands with the tone (0.04 dB at 1 mV and 0.52 dB at 3 mV at tt) and the part would be trimmed to a gain that small signals do not see.

## Lower edge 91 kHz with the bypass 10% low

With the bypass at 42.3 nF (47 nF less 10%), f_low was 90.97 kHz at ff_cold against the aim of 90 (`signoff sim signoff/preamp.toml ac --corner ff_cold --at bypass_c=42.3n`, schematic). gm_in against the capacitor gives only 79.5 kHz there at 47 nF. The rest came from the servo, whose crossover of 25 kHz at ff_cold is a second high-pass edge on `mirror`. Slowing the servo tenfold on a scratch copy moved f_low from 83.6 to 76.0 kHz at 47 nF. The servo's pair now runs on 2.5 uA instead of 5 uA, and its resistor to the current-source gate is 3 Mohm instead of 1.5 Mohm, so the loop gain stays near 80 and the crossover falls to 15 kHz. f_low at 42.3 nF is now 87.0 kHz at ff_cold and 93.1 kHz with iref 10% high as well (extracted core with schematic bias blocks).

A degenerated pair on a 10 uA tail (40 kohm a side) was tried first on the schematic, for a faster slew of the 600 pF. Its crossover fell to 6.4 kHz at ff_hot_low_supply_high_passives, and the output there was still 0.28% from its final value 200 us after the supply ramp, against 0.03% before. It was dropped.

## First capture 0.06 dB off after power-up

With the slower servo, the live testbench read code 8 0.061 dB from its settled gain at ff_hot_low_supply_high_passives and 0.053 dB at ss, 200 us after power-up, against the live_settle limit of 0.05 (extracted core with schematic bias blocks). The current-source gate had not settled, because the servo's crossover falls to its lowest value hot at low supply. The procedure now waits 300 us before the first capture, and the same runs read 0.0009 and 0.0018 dB. The analog test time of a part rises by 100 us.

## Fold rings without a metal path to vss

In the first drawn core the fold sink's two rings and the cascode's ring reached vss only through the resistor ring, and only the bottom side of that ring had metal to the vss port. Its sides were local interconnect 0.17 um wide and 43.5 um tall (about 1.6 kohm for both), so the body of the 1.5 mA sink sat about 1 kohm from vss. No testbench saw it, because the extraction merges the substrate into one node: the noise at tt on the extracted core was 1.1878 nV/rtHz before and after the fix. Every ring now carries metal1 with contacts along all four sides, and a metal1 vss bus on each side covers the rings' sides from a bottom bar on the vss port (metal3) to the top of the block. The gates leave their rings on metal2. A metal-only trace of the drawn GDS with KLayout (run outside the repository, local interconnect, diffusion and substrate left out) reached 1 of 24 points on the ring sides from the vss port before the fix, and all 30 of the new rings after it, both in the fold alone and from the core's vss pin.

## Sink flicker noise against finger size

The stretch noise row wants about 310 (1e-18 V2/Hz at `out`) against 369 at tt on the schematic, so the sink's 1/f part (7.9 of its 19.8) was tried with larger fingers. The sink keeps 192 fingers at the same W/L, because its reference in the bias block must stay four fingers for the ratio of 48. Each finger size below was run with the reference changed with it. The figures are output noise power at 500 kHz from the noise testbench's `.noise` at tt, on the schematic.

| sink finger | sink | sink 1/f | sink channel | 180 ohm | total | input noise (nV/rtHz) | f_high (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 12/2 | 19.77 | 7.92 | 11.69 | 36.02 | 369.05 | 1.1998 | 52.0 |
| 15/2.5 | 17.92 | 5.40 | 12.33 | 35.66 | 366.52 | 1.1959 | 50.7 |
| 18/3 | 17.31 | 4.01 | 13.09 | 35.22 | 364.98 | 1.1941 | 49.1 |
| 21/3.5 | 17.35 | 3.15 | 13.96 | 34.72 | 363.91 | 1.1934 | 47.4 |
| 24/4 | 17.79 | 2.59 | 14.93 | 34.17 | 363.11 | 1.1933 | 45.5 |
| 30/5 | 19.40 | 1.93 | 17.13 | 32.93 | 362.07 | 1.1942 | 42.0 |

The 1/f part falls with the gate area, but the channel noise rises, because the larger gate capacitance pulls the filtered sink gate (300 pF, about 1.1 kohm at 500 kHz) along with the source and weakens the degeneration. With an ideal 1 uF added on the sink gate in a scratch copy of the deck, the channel part stayed at 10.6 to 10.7 for 12/2, 15/2.5 and 24/4, and the total fell to 363.0 with 12/2. The input noise therefore stops falling beyond 21/3.5, and above 1 MHz the larger sinks are noisier (1.0898 nV/rtHz at 5 MHz with 12/2, 1.0979 with 24/4). At 85 C the best size is smaller: ss at 85 C gave 1.3695 nV/rtHz with 12/2, 1.3660 with 18/3 and 1.3675 with 24/4 on the schematic. Headroom, split and the sink row barely move. The sink row gives 0.1775 at tt on the extracted core with either size, and 0.2153 at ff, 85 C, 1.62 V with 15/2.5. With 15/2.5, `make headroom` gives a sink margin of 0.141 V and a split of 0.964 at ss, 0 C, 1.62 V (0.141 V and 0.963 with 12/2), and `fold` sits at 0.589 V at ss, 85 C, 1.62 V.

Two sizes were drawn and run on the extracted core. The 12/2 row comes from the layout before the vss straps, which gave the same noise and f_high at tt as the strapped 12/2 layout. The model figures are the largest over the eight corners, at ss, 85 C for f_high and at ff, 85 C, 1.62 V for the gain error, and the fold pole is the model testbench's fit at ss, 85 C.

| sink finger | total at tt | sink 1/f at tt | input noise at tt (nV/rtHz) | f_high at tt and ss, 85 C (MHz) | fold pole (MHz) | model_f_high (%) | model gain error (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 12/2 | 361.00 | 7.91 | 1.1878 | 40.6, 32.8 | 118.5 | 2.10 | 0.075 |
| 15/2.5 | 358.36 | 5.39 | 1.1839 | 39.9, 31.2 | 93.5 | 3.34 | 0.100 |
| 18/3 | 356.70 | 4.00 | 1.1821 | 39.0, 29.4 | 75.1 | 4.53 | 0.128 |

The sink is now 15/2.5, which takes 2.6 of the 361 at tt on the extracted core. 18/3 would take 1.7 more but leaves the model's f_high within 0.5% of its 5% limit. The model misses the larger sink because its fold block holds the sink gate at an ideal level, while in the macro the sink's gate-drain capacitance carries `fold` onto the filtered gate (0.069 V per volt of input with 18/3 against 0.034 with 12/2 at ss, 85 C on the schematic), and the cascode's signal current falls by 0.4%. The noise row stays missed at 1.184 nV/rtHz (see the noise target at tt above).

## Trim steps above 0.3 dB over mismatch

Over the 20 mismatch samples at tt on the extracted core the largest step between adjacent codes lay between 0.297 and 0.339 dB, although the corners without mismatch gave at most 0.292 dB (`signoff sim signoff/preamp.toml trimsweep --corner tt --samples 20`). The kit gives the units a threshold sigma of 10.9 mV/sqrt(W L), which is 11.9 mV and about 4% of gm for 0.84/1, and the step from code 7 to 8 moves 15 units on each side at once. That step had a sigma of 0.035 dB against a nominal margin of 0.015 dB. Three sizes were run on the schematic at tt over the same 20 seeds, and the table gives the largest step of the worst sample.

| attempt | unit | fixed units a side | largest step over mismatch | f_high at ss_hot |
| --- | --- | --- | --- | --- |
| 1 | 1.68/2, four times the area | 52 | 0.315 dB | 24.8 MHz |
| 2 | 2.52/3, nine times the area | 54 | 0.297 dB | 15.5 MHz |
| 3 | 2.52/3 | 55 | 0.292 dB | 15.5 MHz |

The first missed, because half the sigma was not enough and the longer units also widen the span, which raised the nominal step to 0.293 dB. The second met with only 0.003 dB to spare. Larger units alone would have put f_high near 10 MHz, since `mirror` carries the gate of every enabled unit. Larger switched groups beside small fixed ones were rejected too, because the kit's L 4 unit gives 0.69 to 0.83 times the gm of an L 1 unit at the same gate voltage, depending on the corner, and the steps would have moved with it. The units are now 2.8/3, wider than 2.52 so that `mirror` falls by only 28 mV at ss, 0 C, and 55 fixed units a side bring the nominal step to 0.277 to 0.280 dB. On the extracted core the largest step over the 20 samples is 0.279 to 0.292 dB, the span is at least 4.093 dB (ff) and f_high is at least 12.96 MHz (ff_hot_low_supply_high_passives), down from 32.8 MHz. The trim_step_mismatch row now holds it in CI.

## Lower edge at code 15 on the edge of its aim

With the input at 24/1 and the new load units, the f_low row at 42.3 nF gave 89.99 kHz at ff_cold at code 15 (`signoff run signoff/preamp.toml`, extracted core with schematic bias blocks), against 90, because code 15 leaves fewer fed-back units on `mirror` and the servo's loop gain and crossover rise. A pair tail of 1.67 uA with 4.5 Mohm gave 88.6 kHz but left the output 0.80% from its final value 200 us after the supply ramp at ss_hot, against the start-up row's 1%. The tail is now 2.25 uA with 3 Mohm: 89.5 kHz there, 95.9 kHz with iref 10% high, and 0.32% at ss_hot (0.36% with iref 10% low), on the same netlists at those corners alone.

## Noise rows at the tolerance ends read the nominal part

After the noise testbench became a command bench, the rows noise_iref_low and noise_bypass_esr gave exactly the noise row's figures at every corner, 1.3188 nV/rtHz at ff_hot_low_supply among them. A command bench writes its own deck, and signoff passes a row's parameters to it only as SIGNOFF_<NAME>, which the deck never read. The deck writer now appends a `.param` for every board parameter that the run sets (the last `.param` wins in ngspice) and prints it, and the rows read 1.3745 and 1.3258 nV/rtHz there.

## Supply rejection in band set by the tail

At 100 kHz the supply rejection was 45.9 dB at tt and 43.9 dB at ss (schematic, `signoff sim signoff/preamp.toml psrr`), against the own aim of 50 dB at tt and ss, and 45.6 dB at tt on the first extraction of the whole macro. Below 1 MHz the external bypass holds the input's source while vdd moves, so the tail's output conductance turns the ripple into current into the source node. Holding iref instead of letting it follow vdd gained only 0.2 dB, and the tail's filtered gate moved 41 dB below the supply, so the conductance itself dominated. Three tail lengths were run on the schematic at the same W/L, the tail diode and the replica scaled alike.

| attempt | tail | 100 kHz at tt | 100 kHz at ss | 1 MHz at ss |
| --- | --- | --- | --- | --- |
| 1 | 2304/2 | 51.4 dB | 49.7 dB | 65.6 dB |
| 2 | 3456/3 | 53.7 dB | 52.2 dB | 66.9 dB |
| 3 | 2880/2.5 | 52.7 dB | 51.1 dB | 66.4 dB |

The first missed at ss. The second met, but its 36 um fingers break the latch-up rule's 15 um to a tap unless they are split, and it costs 1.7 times the third's gate area. The tail is now 192 fingers of 15/2.5 in two rows across the bias block, which keeps every diffusion within reach of the rings. The noise, the lower edge and the tail's headroom (0.32 V at ss, 0 C, 1.62 V) did not move on the schematic at L 3. The psrr_100k and psrr_every_corner rows hold it on the extracted macro.

## Filter capacitors smaller than their comments

The tail, sink and xgate filters were written as 300, 300 and 600 pF of MOS gate capacitance, from the oxide figure. Measured at their operating points at tt, a pfet unit of 2000 um2 holds 10.8 pF at tailg and 11.9 pF at xgate, and an nfet unit 15.2 pF at sinkg, because the gates sit close to threshold. The filters were 194, 273 and 429 pF, which is what the benches had verified. The drawn filters keep those values with MIM above MOS (14 units and 30 MIM for the tail, 15 units and 33 MIM for the sink, 27 units and 60 MIM for xgate), and the comments give the measured figures.

## Faults met while drawing the bias blocks

- LU.2 in the cascode bias's MOS capacitor: 36 um fingers put their middle 18 um from a tap. Two rows of 18 um fingers now share one ring row.
- met1.2 at the corners of the servo load's small n-well ring, where the generator's side metal1 came within 0.14 um of the top and bottom rows. Metal1 is drawn on the top and bottom rows only.
- LVS length of the cascode bias's level resistor: Magic extracts a serpentine shorter than the generator's l (126.27 for 129). The stripes are drawn longer (10.98 and 10.78 um) so that both resistors extract within 0.05% of the schematic.
- m1.2 where two capacitor columns of the bias block share a ring side, because the generator stops the ring's top metal1 0.025 um short of the corner. The ring's metal1 now runs out to the corners.
- capm.8, capm.11 and capm.2b_a: via2 of the strip straps sat under the MIM, and gate-spine via islands came within 1.34 um of it. The strips reach the plate over a metal2 bus on one ring side, and each MIM array keeps 1.34 um from the islands.
- LVS: capacitor-row gates were not joined, because the via1 sat on a 0.23 um gate pad, too thin for a cut. The pads are widened to the 0.39 um window.
- LVS: each pair of a mirror leg and its cascode had its own middle node instead of the shared nref, ntl, nxl and nul. Four metal3 lines now join them.
- LVS: the xgate end of the 3 Mohm resistor was open, because its metal4 met the MIM between two rows, where the top plate is not continuous. It joins at the middle of a row.
- LVS: the well of the 5 uA cascode reference floated after the plate edge moved, because its vdd feed stopped 0.3 um short. The feed reaches the plate.
- m3.3d and met3.3d: wide metal3 needs 0.4 um, and a plate edge and a riser's via pad were 0.3 um from it.
- nwell.2a: the tail rows' well came 1.21 um from the xgate column's well after a row moved 2 um. The rows moved back up.
- In the fold and load (partners of finding L4): met1.3b from metal1 plates between the narrower middle ring and the vss buses, m2.5 and via.5a at the metal2 bridge over the reference pair, and met2.2 where the load's left strap moved. The plates were removed and the vias and the link widened or lengthened.
- The first top cell stopped on two channel drops 0.3 um apart, which its own check refused as a collision. Drops at exactly the metal3 spacing are allowed now.

## Macro over its area aim

The macro aims at 0.30 mm2. The core is 381 by 338 um (129,000 um2), and the filter capacitors of the bias block take about 130,000 um2 even with MIM above the MOS units, because those units hold only 5 to 7.6 fF/um2 at their bias. Three arrangements were drawn and measured by the LVS of the whole macro.

| attempt | arrangement | area |
| --- | --- | --- |
| 1 | servo and cascode bias beside the bias block in the band under the core | 454.6 by 861.3 um, 0.392 mm2 |
| 2 | servo stacked over the cascode bias in the column under the core's right part | 406.3 by 861.3 um, 0.350 mm2 |
| 3 | as 2, with the tail at L 2.5 for the in-band supply rejection | 406.3 by 892.3 um, 0.363 mm2 |

MIM over MOS took the MOS units from 73 to 57, and the cascode bias's 20 pF became a MOS gate under two MIM units (2,600 um2 instead of about 10,000). The column right of the bias block is still mostly empty, and so is the core's upper left corner. Reaching 0.30 mm2 would take the bias block reflowed to the core's width and the core compacted, or smaller filters, which the noise and the servo's crossover do not allow. The goal stays in `signoff/pending`.

## Start-up slowed by the MIM on the servo's gate

On the first run of the whole extracted macro the output was 0.93% from its final value 200 us after the supply ramp at ss_hot (limit 1%) and 1.03% with iref 10% low (`signoff run signoff/preamp.toml`, per-finger extraction), against 0.32 and 0.36% before the blocks were drawn. `xgate` starts near vdd after the ramp and the servo slews it down by about 0.7 V on its 2.25 uA. The pfet units of its filter are depleted near vdd and hold little charge there, but the MIM above them holds its full value over the whole swing, and every microsecond added to the slew leaves the servo's settling, with a time constant near 13 us, further behind at 200 us. On the schematic at ss_hot the error was 0.73% with 60 MIM units on `xgate`, 0.39% with the former 36 MOS units and no MIM, and 0.55% with the sink filter's MIM taken off instead. With 30 MIM units (371 pF) it was 0.32% (0.36% with iref 10% low), and f_low at 42.3 nF, code 15 and ff_cold rose from 88.4 to 89.1 kHz against 90. With no MIM on `xgate` (322 pF) it was 0.15%, but f_low reached 90.1 kHz. The xgate filter now has 30 MIM units.

## A whole-macro run far over the CI budget

The first `signoff run signoff/preamp.toml` on the whole extracted macro took 154 CPU minutes (150 user, 5 system), against 59.5 on the extracted core with schematic bias blocks, so CI would have needed 2.5 hours on a 2-core machine. Magic extracts every finger as a device of its own, and the drawn bias blocks added the tail's 200 fingers and the filters' 228 MOS fingers to the core's 788 devices, 1451 in all, each evaluated at every time step. `make macro-netlist` now merges the fingers that share all four nets and the length into one device whose width, junction areas, perimeters and finger count are the sums, which leaves 115 devices and every extracted capacitor. Copies made with `m` are refused, because they share one mismatch draw, while a merged device draws the mismatch of its total area, as its fingers do together. The tone testbench at tt gave 24.13428 dB with the fingers and 24.13422 dB merged, in 17 s against 1.4 s, and signoff judges the merged netlist against the schematic and against Magic's capacitance.

The trim_step_mismatch row gave 0.2801 to 0.3048 dB over its 20 samples on the per-finger netlist, one sample above 0.3, and 0.2787 to 0.2906 dB merged. Both are the same statistics drawn differently, because the devices are numbered differently, so the row's margin over mismatch is about one sample in 20 and not a guaranteed bound (see the trim steps above).

## Figures moved by the drawn macro

The whole extracted macro (`signoff run signoff/preamp.toml` of 2026-12-24 05:18 UTC, parallel fingers merged) moved these worst figures by more than a tenth of their margin against the run of 01:49 UTC on the extracted core with schematic bias blocks. Every row is still met.

| row | limit | before | drawn macro | cause |
| --- | --- | --- | --- | --- |
| noise_iref_low | at most 1.45 nV/rtHz | 1.374 | 1.388 (ff_hot_low_supply) | not traced; the noise row moved by the same 0.011 nV/rtHz there |
| gain | 23.5 to 24.5 dB | 23.83 to 24.08 | 23.79 to 24.06 (ff, 85 C) | not traced; the code is chosen at 27 C and held, so the gain at 85 C carries any change of the drift |
| f_low_bypass_low | at most 90 kHz | 89.5 | 88.7 (ff_cold, code 15) | lower, with the drawn tail and the servo's filter of 371 pF |
| f_low_tolerance | at most 100 kHz | 95.9 | 95.2 (ff_cold, code 15) | lower, as above |
| psrr | at least 34 dB | 60.45 | 63.87 (ss) | higher, the tail at L 2.5 |
| psrr_tolerance | at least 34 dB | 59.45 | 63.33 (ss) | higher, as above |
| startup | at most 1% | 0.319 | 0.398 (ss_hot) | the MIM on the servo's gate and the sink's gate (see the start-up above) |
| startup_iref_low | at most 1% | 0.359 | 0.428 (ss_hot) | as above |
| trim_step_mismatch | at most 0.3 dB | 0.293 | 0.2965 | other mismatch draws of the same statistics (see the CI budget above) |
| model | at most 0.5 dB | 0.083 | 0.128 (ff_hot_low_supply) | not traced; the model takes its bias from the bias blocks run alone, and only the macro holds the wiring between them |
| live_gain | 23.5 to 24.5 dB | 23.89 to 24.02 | 23.87 to 24.06 | the trimmed gain moves with the untrimmed one |

## Inner nets of the flat macro unknown to the command testbenches

On the first run of the whole extracted macro, the noise and model testbenches stopped at every corner with `v(xdut.xcore.fold)` invalid. signoff maps a plain deck's hierarchical probes onto the flat extraction, but a command testbench writes its own deck, and there the net is `xdut.xcore_fold`. `spice::macro_net` now names the net as the netlist that signoff hands over holds it, flat for the extracted macro and with its path for the schematic, and refuses an extracted macro that lacks it.

## Planted supply fault invisible on the extracted macro

The fault `tail_filter_to_vss` patched only `cells/scrim_bias.spice`. Once the bias block was drawn and the macro simulated from its extraction, the patch no longer changed any simulated netlist, and it no longer applied to the changed schematic either. It was replaced by `servo_inputs_crossed`, which changes the drawn servo and its schematic alike, so LVS still matches and the function row fails.

## CI profile stopped by the extraction's log folder

The first clean-clone `.ci/run` after `make macro-netlist` passed every signoff run and then failed in `doc/ci_profile.tcl`, because `signoff extract` had left its log folder in `build/signoff` without a time file beside it, and the profile refuses a run folder it cannot time. The extraction now writes its logs to `build/macro_netlist`, and the next clean-clone run passed.
