# scrim-preamp datasheet

scrim-preamp is a low-noise preamplifier macro for SKY130. It amplifies the voltage of a DC-SQUID by 24 dB, with 1.2 nV/rtHz of input noise at 500 kHz from a 10 ohm source, and drives the 2 pF input of a flux-locked-loop demodulator. It is direct coupled, so no resonant tank sits between the SQUID and the preamplifier, and its band runs from below 100 kHz to above 10 MHz into 2 pF. The output level is referenced to ground and the load is built so that supply ripple from the digital logic on the same die reaches the output only through output conductance, which gives about 60 dB of input-referred supply rejection at 1 MHz. A 4-bit trim, set once at test by the procedure in [the gain trim procedure](trim_procedure.md), brings every part to 24 +/- 0.5 dB.

The macro is analog only. Besides the four inverters inside the trim array, it holds no logic, so it has no timing views.

## Block diagram

```
            vdd ──────┬──────────────────────┬──────────────────┬───────────────────┐
                   [tail]            [fed-back units]    [current-source     [output units]
                      │ source          A + groups        fingers]                │
  bypass ── 47 nF ────┤                     │                 │ xgate             │
  in ────────────[input device]             ├──── mirror ─────┴───────────────────┤ gates
                      │ well on source  [cascode]   │                             │
                      └──── fold ───────────┘       └──[servo]── xgate            ├──── out ── 2 pF
                              │                       reference: 8 units          │
                        [sink, 180 ohm]                              [output diode, well on out]
  trim3..trim0 ──[trim array: moves unit groups between the fed-back and output sides]
  iref ──[bias: tail, sink, cascode and servo currents]
            vss ─────────────────────────────────────────────────────────────────────┘
```

The input device is a pfet_01v8 of 240 fingers whose n-well is tied to its own source. Its signal current folds at `fold` into an nfet_01v8 cascode and is loaded at `mirror` by diode-connected PMOS units. The output units share the gate and source of the fed-back units, so they mirror the signal current into a pfet_01v8 diode at the input's current density. Midband gain is gm_in s m k / g_out, where s is the share of the signal current that the cascode takes at `fold`, m is the share of the cascode's current that reaches the enabled fed-back units at `mirror`, k is the ratio of enabled output units to enabled fed-back units and g_out is the output diode's conductance. The trim code c moves unit groups of 8, 4, 2 and 1 between the sides, so k = (55 + c) / (70 - c). A disabled unit's gate is held on `hold`, a 20 us low-pass copy of `mirror`, so every unit carries the same current at every code. A slow servo holds `mirror` at the level of an eight-unit reference diode through the gate of the current-source fingers.

## Pins

| pin | direction | edge | metal | description |
|---|---|---|---|---|
| in | input | left | metal3 | SQUID voltage, 0 V DC, source 4 to 10 ohm |
| bypass | analog | left, beside in | metal4 | source of the input device, 47 nF to vss |
| out | output | right | metal3 | drives 2 pF, DC level near 1.0 V |
| trim3 to trim0 | input | right | metal2 | static trim code, CMOS levels, trim3 is the most significant bit |
| iref | input | bottom | metal3 | 20 uA into the pin (pin near 0.75 V) |
| vss | ground | bottom | metal4 | 0 V, the SQUID's reference |
| vdd | supply | top | metal4 | 1.62 to 1.98 V |

The positions of the pins are given under Layout, and the LEF abstract that `make layout` writes holds them with every other metal under an obstruction.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| source resistance | 4 | 10 | 10 | ohm |
| load capacitance on out | | 2 | | pF |
| reference current into iref | 18 | 20 | 22 | uA |
| bypass capacitance, effective at the source level | 42.3 | 47 | | nF |
| bypass capacitor ESR at 500 kHz | | 0.05 | 0.5 | ohm |
| bypass capacitor ESL | | | 1 | nH |

The bypass capacitance is the effective value at the part's temperature and DC bias (the `bypass` pin sits 0.9 to 1.1 V above vss), so a ceramic capacitor must be chosen with its tolerance and DC-bias derating inside 42.3 nF. The lower edge follows gm_in over the capacitance, and the rows at the ends of these ranges are in the table below: f_low at 42.3 nF, f_low at 42.3 nF with 22 uA into iref, the noise with 18 uA into iref and the noise with 0.5 ohm of ESR. The ESR adds its thermal noise in series with the source of the input device and degenerates the gain slightly, which the trim takes up.

The macro is characterized at three process corners (tt at 1.8 V and 27 C, ss at 1.62 V and 0 C with high passives, ff at 1.98 V and 85 C with low passives) and at five crossings of these ranges: ss at 85 C, ff at 0 C, ff at 85 C and 1.62 V, ss at 0 C and 1.62 V with low passives, and ff at 85 C and 1.62 V with high passives.

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/preamp.toml` in which the whole macro is simulated from its extracted layout with capacitance only, its parallel fingers merged into one device each (`make macro-netlist`). The loop and sink rows wire the drawn blocks, each extracted from its own layout. The typical column is tt, and min and max are taken over every corner and crossing above (and, for the gain, over 0, 27 and 85 C). The model row compares the real-number model with the transistors at the same corner and code. The source column is taken from the run's own report.

<!-- begin results: generated by doc/results.tcl from the run named below; do not edit -->
From `signoff run signoff/preamp.toml` of 2026-12-24 05:18 UTC (verdict PASS)

| parameter | condition | min | typ | max | unit | limit | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Input noise density | 500 kHz, 10 ohm source | 1.049 (ss) | 1.132 | 1.330 (ff_hot_low_supply) | nV/rtHz | at most 1.5 | extracted macro | met |
| Input noise density, iref low | 500 kHz, 18 uA into iref | 1.087 (ss) | 1.176 | 1.388 (ff_hot_low_supply) | nV/rtHz | at most 1.45 | extracted macro | met |
| Input noise density, bypass ESR high | 500 kHz, 0.5 ohm ESR | 1.055 (ss) | 1.138 | 1.337 (ff_hot_low_supply) | nV/rtHz | at most 1.5 | extracted macro | met |
| Gain after trim | 500 kHz, code chosen at 27 C, held at 0, 27 and 85 C | 23.79 (ff) | 23.87 | 24.06 (ss) | dB | 23.5 to 24.5 | extracted macro | met |
| Gain after trim over mismatch | 20 samples at tt, 0 and 85 C, typ is their mean | 23.81 | 23.98 | 24.11 | dB | 23.5 to 24.5 | extracted macro | met |
| Lower -3 dB edge | 47 nF tail bypass | 63.8 (ss_hot) | 73.2 | 79.5 (ff_cold) | kHz | at most 100 | extracted macro | met |
| Lower -3 dB edge, bypass low | 42.3 nF tail bypass (47 nF less 10%), codes 0, 8 and 15, typ at code 8 | 69.3 (ss_hot) | 80.3 | 88.7 (ff_cold) | kHz | at most 90 | extracted macro | met |
| Lower -3 dB edge, bypass low and iref high | 42.3 nF, 22 uA into iref, codes 0, 8 and 15, typ at code 8 | 74.7 (ss_hot) | 86.4 | 95.2 (ff_cold) | kHz | at most 100 | extracted macro | met |
| Upper -3 dB edge | into 2 pF | 12.7 (ff_hot_low_supply_high_passives) | 14.6 | 15.2 (ff_cold) | MHz | at least 10 | extracted macro | met |
| Upper -3 dB edge, iref low | into 2 pF, 18 uA into iref, codes 0 and 15, typ at code 15 | 10.7 (ff_hot_low_supply) | 12.2 | 21.1 (ss) | MHz | at least 10 | extracted macro | met |
| Peaking above the 500 kHz gain | 1 kHz to 1 GHz | 0.033 (ss_hot) | 0.053 | 0.068 (ff_cold) | dB | at most 1 | extracted macro | met |
| Input-referred supply rejection | 1 MHz | 63.87 (ss) | 66.43 | 67.36 (ff_cold) | dB | at least 34 | extracted macro | met |
| Input-referred supply rejection, every corner | 1 MHz, against 60 dB | 63.87 (ss) | 66.43 | 67.36 (ff_cold) | dB | at least 60 | extracted macro | met |
| Input-referred supply rejection, in band | 100 kHz, tt and ss | 50.21 (ss) | 51.89 | 51.89 | dB | at least 50 | extracted macro | met |
| Recovery from a supply step | 50 mV step with a 1 ns edge, iref held, to within 1 mV | 0.0 (ff_hot_low_supply_high_passives) | 6.6 | 6.9 (ss) | us | at most 20 | extracted macro | met |
| Supply rejection at the tolerance ends | 1 MHz, 42.3 nF, 0.5 ohm ESR, 18 and 22 uA into iref, typ at 18 uA | 63.33 (ss) | 65.99 | 67.44 (ff) | dB | at least 34 | extracted macro | met |
| Supply current | 1.8 V, 27 C | 1.81 | 1.81 | 1.81 | mA | at most 4 | extracted macro | met |
| Output error after power-up | 200 us after a 10 us supply ramp | 0.017 (ss_cold_low_passives) | 0.082 | 0.398 (ss_hot) | % | at most 1 | extracted macro | met |
| Output error after power-up, iref low | 200 us after a 10 us supply ramp, 18 uA into iref | 0.016 (ff_cold) | 0.098 | 0.428 (ss_hot) | % | at most 1 | extracted macro | met |
| Trim span | over the 16 codes | 4.109 (ff) | 4.141 | 4.144 (ff_cold) | dB | at least 4 | extracted macro | met |
| Largest trim step | between adjacent codes | 0.279 (ss_hot) | 0.280 | 0.281 (ff_cold) | dB | at most 0.3 | extracted macro | met |
| Largest trim step over mismatch | each of 20 samples at tt, typ is their mean | 0.280 | 0.284 | 0.296 | dB | at most 0.3 | extracted macro | met |
| Untrimmed gain | 500 kHz, code 8 | 23.89 (ff_hot_low_supply_high_passives) | 24.14 | 24.14 | dB | 22 to 26 | extracted macro | met |
| Model gain error | 500 kHz, same corner and code | 0.001 (ss_cold_low_passives) | 0.035 | 0.128 (ff_hot_low_supply) | dB | at most 0.5 | model against extracted macro | met |
| Tail replica source offset | against the input source | 0.01 | 0.01 | 0.06 (ss_hot) | mV | at most 20 | extracted macro | met |
| Tail replica drain offset | against fold | 0.19 (ff_hot_low_supply_high_passives) | 1.53 | 3.69 (ff) | mV | at most 100 | extracted macro | met |
| Servo phase margin | mirror to current-source gate | 92.8 (ss) | 93.2 | 93.8 (ff_hot_low_supply) | degrees | at least 60 | extracted macro | met |
| Replica loop phase margin | reference sink to replica cascode | 104.5 (ff_cold) | 104.8 | 105.8 (ss_hot) | degrees | at least 60 | extracted macro | met |
| Fold sink Gm over input gm | 500 kHz | 0.154 (ss) | 0.177 | 0.217 (ff_hot_low_supply) | - | at most 0.5 | extracted macro | met |
| Live trim code agrees | from power-up, against the trim testbench | 1 | 1 | 1 | - | at least 1 | extracted macro | met |
| Gain at the live code | 27 C, from power-up | 23.87 | 23.87 | 24.06 (ss_cold_low_passives) | dB | 23.5 to 24.5 | extracted macro | met |
| Live capture error | after the procedure's waits, against the operating point | 0.0007 (ss_cold_low_passives) | 0.0009 | 0.0056 (ff_hot_low_supply_high_passives) | dB | at most 0.05 | extracted macro | met |
| Trim tone gain error | 300 uV at 500 kHz, against the small-signal gain, code 8 | 0.0028 (ff_hot_low_supply_high_passives) | 0.0051 | 0.0051 | dB | at most 0.02 | extracted macro | met |

| stretch target | condition | tt | unit | limit | status |
| --- | --- | --- | --- | --- | --- |
| Input noise density | 500 kHz, 10 ohm source | 1.132 | nV/rtHz | at most 1.1 | missed |
| Input-referred supply rejection | 1 MHz | 66.43 | dB | at least 45 | met |

<!-- end results -->

The noise figures hold the drawn wiring of the input device in series with the source: its gate network, 0.54 to 0.86 ohm over the corners, and its source and well networks, 0.36 to 0.64 ohm, both extracted from the drawn layout at the corner. At tt they add about 0.008 nV/rtHz.

## Supply rejection

The table gives the input-referred supply rejection over frequency at tt and ss, from the psrr testbench of the run named above (extracted macro), and the plot under Typical curves shows it at tt, ss and ff. In band the tail's output conductance sets it, because the external bypass holds the input's source while vdd moves, and above a few megahertz the load's direct path and the junction capacitances take over. Below the lower band edge the signal gain falls, so the input-referred figure falls with it.

| frequency | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt (dB) | 17.8 | 51.9 | 66.4 | 51.2 | 35.2 | 26.5 |
| ss (dB) | 16.8 | 50.2 | 63.9 | 50.4 | 34.8 | 26.3 |

After a 50 mV step of vdd with a 1 ns edge, with the reference current held, `out` settles within 1 mV of its new level in at most 6.9 us (ss).

## Input range

The gain expands with the input amplitude, because the load units and the output diode carry small currents that a large signal swings by a large fraction, and it stays within 0.1 dB of its small-signal value up to 1.33 mV of input amplitude (ff_cold), 1.42 mV at tt and 1.69 mV at ff_hot_low_supply_high_passives (linearity testbench in the run named above, extracted macro). At tt the gain is 0.05 dB above its small-signal value at 1 mV and 0.11 dB above at 1.5 mV. Keep the SQUID's open-loop swing below this range where the demodulator relies on the small-signal gain, or close the flux-locked loop so that the swing at `in` stays small. The trim tone of 300 uV reads the gain within 0.0051 dB of its small-signal value at every corner (tone_error row).

The schematic's input presents 28.4 pF at tt (an ac run of the schematic outside CI), and the drawn wiring on `in` adds to it. With the 10 ohm source the input pole still lies far above the upper edge of 12.7 MHz at worst. The upper edge is set by `mirror`, which carries the gates of every load unit.

## Gain before and after trim

Untrimmed, at code 8, the gain lies between 23.89 and 24.14 dB over the corners and crossings (function row), and the mismatch run at tt spreads it with a sigma of 0.13 dB (`signoff run signoff/preamp.toml`, trim testbench). After the trim at 27 C, with the code held at 0, 27 and 85 C, every corner and every one of the 20 mismatch samples is within 24 +/- 0.5 dB (the gain and gain_mismatch rows above). Each corner's run and sample is shown below, before trim and after.

![gain before and after trim](plots/gain_trim.png)

The trim procedure applies a 300 uV tone, waits 300 us after power-up and measures the codes of its search and the four one-bit neighbours of the chosen code, 5.3 to 5.9 codes and 399 to 412 us of analog test time a part on average in the calibration record (413 us for six codes, 432 us at most). The live testbench runs it on the macro from 0 V and chose the trim testbench's code at every corner (live rows above).

`make calibration` repeats the trim on 400 virtual parts of the real-number model at every corner, and on 2000 at ss_cold_low_passives, with the part-to-part spread of the transistor mismatch run at 0, 27 and 85 C (a code 8 sigma of 0.12 to 0.14 dB and trim group weight errors of 0.29 to 0.98%), and with the output noise of the noise testbench and the tester's own noise added to every capture as a 100 MS/s digitizer with no anti-alias filter would see it. The run of 2026-12-24 02:31 UTC gave the figures below. It was made before the bias blocks were drawn, on the extracted core with the bias blocks from their schematics, and has not been repeated on the drawn macro. Every part was trimmed and ended within 24 +/- 0.5 dB at 0, 27 and 85 C. No part was refused, so the 95% upper bound of the refusal rate is 0.19% at ss_cold_low_passives and 0.95% at the corners of 400 parts. The whole record, with its inputs, the uncertainty of each figure and the chosen codes, is in [the calibration record](calibration.md).

| corner | model parts | before trim, sigma (dB) | after trim, sigma (dB) | after trim, min to max over 0, 27, 85 C (dB) | refused | yield |
|---|---|---|---|---|---|---|
| tt | 400 | 0.132 | 0.082 to 0.085 | 23.790 to 24.212 | 0 | 100% |
| ss, ss_hot | 400 | 0.138 | 0.080 to 0.081 | 23.751 to 24.267 | 0 | 100% |
| ff, ff_cold | 400 | 0.138 | 0.080 to 0.081 | 23.792 to 24.174 | 0 | 100% |
| ff_hot_low_supply | 400 | 0.136 | 0.080 to 0.081 | 23.754 to 24.239 | 0 | 100% |
| ss_cold_low_passives | 2000 | 0.133 | 0.081 to 0.082 | 23.759 to 24.276 | 0 | 100% |
| ff_hot_low_supply_high_passives | 400 | 0.130 | 0.081 to 0.083 | 23.763 to 24.209 | 0 | 100% |

Note that the model's gain at code 8 differs from the transistors' by 0.030 to 0.110 dB in the calibration's model runs, and that the mismatch terms come from tt and are applied at every corner.

## Real-number model

`model/scrim_preamp.sv` is a real-number SystemVerilog model with the macro's pins (vdd as a real, the trim bits as logic), for system simulation in Icarus Verilog (`iverilog -g2012`). It integrates the small-signal equations of the macro about its operating point with the trapezoidal rule at every change of its inputs: the tail bypass with its ESR and ESL against 1/gm_in, the fold share and pole, the `mirror` node with the enabled fed-back units, the held units on the `hold` filter, the switched groups behind the lag of their switches and the servo as an integrator with one pole, and the `out` node with the output units, g_out, its capacitance and its coupling to `mirror`. Supply ripple enters as currents into the input's source node, into `mirror` and into `out`. The parameters come from block testbenches at the corner (`benches/model.tcl`), biased from the bias blocks run alone, with the unit counts of the load cell and the core's wiring from its extraction. The testbench writes them to `model_parameters.txt` in its run folder, one name and value a line. `model/scrim_preamp_tb.sv` drives the model with a tone through 10 ohm. The model draws no input current, so the source resistance adds only its noise, which the model leaves out.

The table compares the model with the extracted core at the same corner and code 8. The supply rejection is compared at 100 kHz, 1 MHz and 10 MHz, where the tail, the bias blocks and the load's direct path lead in turn.

<!-- begin model: generated by doc/results.tcl from the run named below; do not edit -->
From `signoff run signoff/preamp.toml` of 2026-12-24 05:18 UTC (verdict PASS)

| corner | model gain | transistor gain | error (dB) | model f_low | transistor f_low (kHz) | model f_high | transistor f_high (MHz) | model PSRR 100 kHz | transistor PSRR 100 kHz (dB) | model PSRR 1 MHz | transistor PSRR 1 MHz (dB) | model PSRR 10 MHz | transistor PSRR 10 MHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.17 | 24.14 | 0.035 | 74.0 | 73.3 | 14.2 | 14.6 | 51.44 | 51.89 | 67.03 | 66.43 | 52.40 | 51.24 |
| ss | 24.02 | 24.04 | 0.019 | 77.5 | 77.4 | 15.2 | 14.9 | 49.77 | 50.21 | 64.19 | 63.87 | 51.30 | 50.35 |
| ff | 24.15 | 24.05 | 0.100 | 66.4 | 65.5 | 12.7 | 13.1 | 52.96 | 53.31 | 68.15 | 67.33 | 52.10 | 50.72 |
| ff_cold | 24.23 | 24.14 | 0.092 | 79.9 | 79.5 | 14.7 | 15.2 | 51.23 | 51.66 | 67.97 | 67.36 | 53.78 | 52.51 |
| ff_hot_low_supply | 24.06 | 23.93 | 0.128 | 65.5 | 64.8 | 12.4 | 12.7 | 51.95 | 52.28 | 66.62 | 66.17 | 51.20 | 49.93 |
| ff_hot_low_supply_high_passives | 24.00 | 23.89 | 0.113 | 65.0 | 64.1 | 12.4 | 12.7 | 54.64 | 54.25 | 66.12 | 65.73 | 51.32 | 49.81 |
| ss_cold_low_passives | 24.04 | 24.04 | 0.001 | 78.0 | 77.9 | 15.2 | 14.9 | 48.73 | 49.12 | 64.58 | 64.33 | 51.58 | 50.58 |
| ss_hot | 24.06 | 24.02 | 0.034 | 64.4 | 63.8 | 12.8 | 12.8 | 53.87 | 53.40 | 65.22 | 64.92 | 50.30 | 48.97 |

<!-- end model -->

## Typical curves

![gain against frequency](plots/gain_frequency.png)

![input noise density](plots/noise_density.png)

![supply rejection](plots/psrr_frequency.png)

![gain against trim code](plots/gain_code.png)

## Application circuit

```
                 10 ohm                  scrim-preamp
  DC-SQUID ──────/\/\/───── in                       out ──────── demodulator (2 pF)
                                     bypass ──┬── 47 nF (at least 42.3 nF effective), ESR <= 0.5 ohm, ESL <= 1 nH ── vss
  20 uA +/- 10% ─────────── iref
  trim code (fuses or    ── trim3..trim0
  registers, CMOS levels)
  1.62 to 1.98 V ────────── vdd              vss ──── SQUID ground
```

Return the bypass capacitor to vss, the SQUID's reference. Returned to vdd, it would put supply ripple straight onto the source of the input device. Keep its loop short, because its ESL sets the impedance at the source above the capacitor's 23 MHz resonance. The reference current must be a current source, since its ripple moves the bias of every block. Drive the trim pins with the code chosen by the trim procedure at the part's supply, and keep them static.

## Layout

The macro is drawn by `layout/scrim_core.tcl` and `layout/scrim_preamp.tcl` from the kit's device generators and measures 406.3 by 892.3 um, 362,560 um2 as `signoff run signoff/macro.toml` of 2026-12-24 05:08 UTC reports it (scrim_preamp.area_um2). It passes DRC in KLayout and Magic, matches its schematic in LVS, and its LEF abstract passes the lef check. The core (input device, fold, load and trim array, 381 by 338 um) sits on top, and the bias block (298 by 523 um), the cascode bias and the servo sit in a band under it.

![drawn macro](scrim_preamp.png)

Most of the area goes to the filter capacitors: about 130,000 um2 of the bias block holds the tail gate filter (194 pF), the sink gate filter (275 pF) and the current-source gate filter (420 pF), each made of MOS gate capacitors with MIM capacitors of the same node above them. The MIM above adds 21 to 30% to the capacitance of the MOS units under it, which took the MOS units from 73 to 57. The tail, at L 2.5 for the supply rejection in band, takes two rows across the top of the bias block, and the 50 pF hold capacitor of MIM fills the upper part of the core. The macro misses its area aim of 0.30 mm2, which stays open.

| pin | edge | metal | position (um) |
|---|---|---|---|
| in | left | metal3 | y 610.8 to 666.0 |
| bypass | left | metal4 | y 556.8 to 605.8 |
| out | right | metal3 | y 679.0 to 682.0 |
| trim3, trim2, trim1, trim0 | right | metal2 | y 542.8, 544.4, 546.0 and 547.6, each 0.8 high |
| iref | bottom | metal3 | x 14.0 to 15.0 |
| vss | bottom | metal4 | x 399.8 to 403.8 |
| vdd | top | metal4 | x 394.3 to 398.3 |

A p+ substrate ring on vss runs round the macro, and the trim switches, whose inverters switch at the trim pins' edges, sit in a p+ ring of their own at the core's right edge, away from `in` and the fold.

## Open items

Two figures remain open, and they are listed in `signoff/pending`. The noise stretch target of 1.1 nV/rtHz at tt is missed (1.132 nV/rtHz), and the macro is 0.363 mm2 against its area aim of 0.30 mm2.
