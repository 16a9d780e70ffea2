# scrim-preamp

scrim-preamp is a hard SKY130 macro that amplifies the voltage of a DC-SQUID by 24 dB for the flux-locked-loop demodulator of a magnetoencephalography readout chip. It is a direct-coupled, single-ended folded-cascode preamplifier with a gate-fed-back PMOS load, biased from a reference current and set to its gain by a 4-bit production trim. The source is 4 to 10 ohm, ground referenced, and the output drives the 2 pF input of the next stage.

```
vdd ──┬──────────────────────┬──────────────┬──────────────┬─────────────┐
    [tail]        [fed-back units A   [current-source   [output units B
      │ source     + switched groups]   fingers X]       + switched groups]
bypass┤ (47 nF)          │                 │ xgate         │ gates on mirror or hold
in ─[input]              ├──── mirror ─────┴───────────────┘
      │ well at source [cascode]   │                       └──── out ──── 2 pF
      └──── fold ──────────┘       └─[servo]── xgate             │
              │                      ref: 9 units         [output diode]
           [sink, 120 ohm]                                 well at out
vss ──────────┴───────────────────────────────────────────────────┘
```

The input device is a pfet_01v8 of 240 fingers whose gate is the SQUID input and whose n-well is tied to its own source. Its signal current folds into an nfet_01v8 cascode and is loaded at `mirror` by diode-connected PMOS units. The output units share the load's gate and source, so they mirror the signal current into a pfet_01v8 diode at the input's current density, whose well is tied to `out`. Midband gain is gm_in s k / g_out, where s is the share of the signal current that the cascode takes at `fold` and k is the ratio of enabled output units to enabled fed-back units. The output level is referenced to ground and every device tied to vdd is a current source with a vdd-referenced gate, so supply ripple reaches `out` only through output conductance and junction capacitance.

The trim code moves unit fingers between the fed-back side and the output side. A disabled finger's gate moves to `hold`, a 20 us low-pass copy of `mirror`, so every finger carries the same current at every code and the gain steps are equal. A slow servo compares `mirror` with a reference diode of nine units and drives the gate of the current-source fingers, which sets the output current from the reference current rather than from the difference of the sink and input currents.

## Ports

| pin | direction | description |
|---|---|---|
| in | input | SQUID voltage, 0 V DC, source 4 to 10 ohm |
| out | output | drives 2 pF, DC level 0.9 to 1.1 V |
| bypass | analog | input source node, external 47 nF (50 mohm ESR, 1 nH) to vss |
| iref | input | reference current of 20 uA into the pin (pin at 0.75 V) |
| trim3 to trim0 | input | static code, CMOS levels, code 8 is nominal, gain rises with code |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | 0 V, the SQUID's reference |

## Results

Every figure below comes from `signoff run signoff/preamp.toml` on the schematic, with estimated wire loads on `fold`, `mirror`, `out` and `source`. No layout is drawn yet, so the rows that the specification binds to the extracted core (noise, f_low, f_high) are judged on the schematic for now. Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, passives high) and ff (1.98 V, 85 C, passives low). The mismatch run has 20 fixed seeds at tt.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| input noise at 500 kHz, 10 ohm (nV/rtHz) | at most 1.5 | 1.263 | 1.215 | 1.417 |
| gain after trim, held at 0, 27, 85 C (dB) | 23.5 to 24.5 | 23.91 to 24.05 | 23.77 to 24.10 | 23.69 to 24.09 |
| gain after trim over mismatch, 0 and 85 C (dB) | 23.5 to 24.5 | 23.71 to 24.28 | | |
| lower -3 dB edge (kHz) | at most 100 | 71.9 | 70.7 | 68.7 |
| upper -3 dB edge (MHz) | at least 10 | 47.5 | 46.2 | 46.0 |
| peaking above the 500 kHz gain (dB) | at most 1 | 0.074 | 0.071 | 0.068 |
| supply rejection at 1 MHz (dB) | at least 34 | 54.5 | 54.0 | 54.5 |
| supply current (mA) | at most 4 | 1.78 | | |
| start-up error at 200 us (%) | at most 1 | 0.026 | 0.026 | 0.040 |
| trim span (dB) | at least 4 | 4.26 | 4.29 | 4.07 |
| largest trim step (dB) | at most 0.3 | 0.289 | 0.290 | 0.278 |
| untrimmed gain at code 8 (dB) | 22 to 26 | 24.33 | 24.06 | 23.96 |
| tail replica source against the input source (mV) | at most 20 | 0.30 | 0.54 | 0.43 |
| tail replica drain against fold (mV) | at most 100 | 32 | 14 | 62 |

The last two rows are the project's own, in `signoff/preamp.toml`. They keep the case in which the replica of the tail would leave its operating point and stop tracking the tail.

`make crossings` ran the shortest testbenches once at ss 85 C, ff 0 C and ff 85 C 1.62 V on the schematic, and every row held there. The worst figures were 1.47 nV/rtHz of noise and 23.26 dB of untrimmed gain at ff 85 C 1.62 V, and an f_low of 81.3 kHz at ff 0 C.

The stretch rows give 1.26 nV/rtHz of noise at tt against 1.1 (missed) and 54.5 dB of supply rejection at tt against 45 (met). The model row is not built yet. Every open item is listed in `signoff/pending`, which CI prints.

`make noise-sources` at tt on the schematic shows thermal noise from each of the eight poly resistors, so none of them is silent in `.noise`. The input device gives 15.2 nV/rtHz at the output and the degenerated sink 7.1 nV/rtHz, against a total of 20.8 nV/rtHz.

## Using the testbenches

The testbenches are plain ngspice decks in `benches/`, except the trim search and the trim sweep, which are Tcl command benches. Each holds the whole macro with the bench fixture of `benches/fixture.spice`: the SQUID behind 10 ohm, the 47 nF capacitor with its ESR and ESL, `iref` from a current source with 1 Mohm and 1 pF, the trim pins through 1 kohm and 2 pF on `out`.

| command | what it does |
|---|---|
| `make` | runs the typical-corner testbenches and prints the results table |
| `make test` | runs `signoff run` on each configuration in `signoff/`, prints the open items and runs the measurement tests, as CI does |
| `make headroom` | prints node levels, saturation margins and the current split s at ss, 0 C, 1.62 V for codes 0 and 15 |
| `make crossings` | runs the shortest testbenches at ss 85 C, ff 0 C and ff 85 C 1.62 V |
| `make noise-sources` | lists the output noise of every poly resistor and of the largest transistor contributors at tt |

The trim search applies a 500 kHz tone of 100 uV through 10 ohm at 27 C, measures the output amplitude by a sine fit, walks from code 8 until two codes bracket 24 dB and keeps the nearer one. It refuses a trim whose gain does not rise with the code. It then holds that code and measures the gain at the corner's temperature, in the same ngspice session, so one mismatch draw serves the whole search.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row against the specification's limits in `signoff/*.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN. It also needs ngspice with the SKY130 PDK under `PDK_ROOT`, and tclsh with tcllib, which `.ci/run` installs. A whole `.ci/run` took 40 s of wall time on this 8-core machine, most of it in the trim search.

## Documents

`doc/design_review.rst` keeps the review findings and the test or run that covers each. `doc/failures.md` keeps each design failure with its cause and fix.
