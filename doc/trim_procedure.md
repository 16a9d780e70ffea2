# Gain trim procedure

Every scrim-preamp part is trimmed once, at 27 C, to a midband gain of 24 dB. The procedure applies a 500 kHz tone to the input, measures the output amplitude at a few trim codes and returns the code to program into the four trim pins. The code is then held for the life of the part. It is written in `trim/procedure.tcl` and runs unchanged on the transistor testbench, on the real-number model and on a tester, because it reaches the part only through two commands that you supply.

## Connections

| pin | connection during trim |
|---|---|
| in | 500 kHz sine of 300 uV amplitude from a source of 10 ohm, 0 V DC |
| bypass | 47 nF to vss, with no more than 50 mohm ESR and 1 nH ESL |
| iref | 20 uA into the pin |
| trim3 to trim0 | driven to the code at CMOS levels of the part's supply |
| out | 2 pF, the next stage or a probe of equal load, read by the digitizer |
| vdd | the supply at which the part will be used, 1.62 to 1.98 V |
| vss | ground, the tone's return |

The part must be at 27 C and at its own supply, because the code is chosen for that supply.

## Sequence

1. Power the part with the tone already applied, or apply it together with vdd and iref. The clock of the procedure starts when vdd and iref are in range.
2. Write code 8 and wait 300 us. This is longer than the 200 us of the specification's start-up row, because the slow servo that holds the unit current has not yet settled the gain at 200 us. The wait also covers the settling of the bypass capacitor after the tone starts (about 8 us).
3. Capture the output over 8 cycles (16 us). The amplitude is taken from a least-squares fit of a sine, a cosine and an offset at exactly 500 kHz, so the output's DC level and the noise outside the fit's bandwidth drop out. The gain is the output amplitude over the 300 uV tone.
4. Choose the second code from the first gain with the nominal step of 0.29 dB. From there the search moves one code at a time until two measured codes lie on either side of 24 dB, and keeps the one nearer to 24 dB (the lower code on a tie). Wait 2 us after every code change before the capture. A code change settles at once, because every finger carries its current at every code, and the live testbench reads every code within 0.007 dB of its settled gain after those 2 us.
5. Measure the four codes that differ from the chosen code in one bit, where they have not been measured yet, the widest group first.
6. Program the chosen code.

Every gain is compared with the gain measured just before it, and every one-bit neighbour with the chosen code. The expected change is the code difference times 0.29 dB, and a change that departs from it by more than half of it, in sign or size, refuses the part at once. A good part has single steps of 0.271 to 0.280 dB at the corners and 0.248 to 0.292 dB over mismatch, inside the band of 0.145 to 0.435 dB.

A part needs six codes when the search brackets 24 dB with code 8 and one neighbour, and one more for each further code walked. The analog test time is 317 us to the first gain (1 us to write the code, 300 us to wait and 16 us to capture), 19 us for each further code (1 us, 2 us and 16 us) and 1 us to program the result, so 413 us for six codes. A part with even steps of 0.25 to 0.29 dB needs at most seven codes, 432 us (`tests/procedure.test`, over every gain at code 8 that the trim can reach). Handler time is not included.

## Tone amplitude

The tone is 300 uV. The gain of the signal path rises with the tone, by about the square of its amplitude, because the load units and the output diode carry small currents that a large signal swings by a large fraction (at tt 0.005 dB at 300 uV, 0.05 dB at 1 mV and 0.12 dB at 1.5 mV in the linearity testbench, and beyond a few mV the units' current reaches zero and the gain falls). A larger tone would therefore trim the part to a gain that small SQUID signals do not see, and a smaller one would give every reading more noise, which the step checks below must tolerate. At 300 uV the tone reads the gain within 0.0053 dB of the small-signal gain at every corner (tone_error row, at most 0.02 dB), and a reading has a sigma of about 0.01 dB on the model with the digitizer below.

## Test time

| codes measured | analog test time |
|---|---|
| 6 (the search brackets 24 dB with code 8 and one neighbour) | 413 us |
| 7 (the most for a part with even steps) | 432 us |
| each further code | 19 us more |

The time counts from vdd and iref in range to the programmed code, with 1 us for each pin write. Handler time and the tester's own set-up are not included.

## Refused parts

A refused part gets no code, and the procedure returns its status `refused`, the reason, the codes and gains measured and the test time spent. It refuses a part in two cases:

| message | meaning |
|---|---|
| `trim step from code A to code B is X dB, expected Y dB` | a gain change departs from the nominal one by more than half of it, in sign or size, so a trim pin is stuck or crossed, a group is faulty or the gain falls with the code |
| `part cannot reach 24.0 dB: G dB at code N` | the target lies more than half a step (0.145 dB) beyond code 0 or code 15 |

A part that ends at code 0 or 15 within half a step of 24 dB is trimmed normally. A measure command that returns no valid amplitude (`output amplitude at code N: ...` or `amplitudes must be positive`) stops the procedure with an error, because it says nothing of the part.

The procedure's tests refuse each of these defective parts on the model within three codes: trim3 and trim0 crossed (the planted layout fault `trim_bits_crossed`), trim3 stuck high on a part 0.5 dB high, and every pin inverted, so the gain falls with the code. On straight gain lines with the gain at code 8 anywhere from 21.8 to 26.9 dB, the tests refuse every part with a crossed, stuck or inverted pin, the longest case after six codes.

## Log

Each measured code prints one line, and the result one more. This is the live testbench at tt:

```
code  8  amplitude 0.0047993 V  gain 24.0812 dB
code  7  amplitude 0.0046449 V  gain 23.7972 dB
code  0  amplitude 0.0036827 V  gain 21.7809 dB
code 12  amplitude 0.0054761 V  gain 25.2270 dB
code 10  amplitude 0.0051274 V  gain 24.6556 dB
code  9  amplitude 0.0049618 V  gain 24.3703 dB
chosen code 8  gain 24.0812 dB  codes tried 8 7 0 12 10 9  tester time 413 us
```

A refused part ends in a line such as `refused: trim step from code 8 to code 0 is +3.909 dB, expected -2.320 dB  codes tried 8 0  tester time 50 us`.

## Digitizer

Use a digitizer that meets the table below. The calibration record is made for this digitizer, with both noise budgets added to every capture.

| property | requirement |
|---|---|
| sample rate | 100 MS/s, locked to the tone (200 samples a cycle, 1600 over the 16 us window) |
| analog bandwidth | at least 100 MHz, with no anti-alias filter |
| own noise at `out`, quantization included | at most 60 uV rms a sample |
| noise of the tone source at `in` | at most 0.2 nV/rtHz at 500 kHz, besides the thermal noise of the 10 ohm source |

Without an anti-alias filter, the part's output noise folds into the samples from as high as the macro's upper -3 dB edge, so the noise of a reading falls as the sample rate rises. At 100 MS/s one gain reading has a sigma of about 0.03 dB on the model, where the same noise at 4 samples a cycle would give about 0.2 dB (Calibration record, section Digitizer and noise). Keep the reading noise low, because the procedure compares every gain step with the nominal step and refuses a part whose step is off by more than half of it. The tester's two budgets together add about 6% to the sigma of a reading.

## Connecting a tester

`procedure::trim APPLY MEASURE ?LOG?` takes two command prefixes, programs the chosen code and returns a dictionary with the `status` (trimmed or refused), the refusal's `reason`, the chosen `code` and its `gain_db` (both empty for a refused part), the `codes` and `gains` measured in their order and the analog test time `tester_s`.

| command | called as | must |
|---|---|---|
| APPLY | `APPLY code` | write the code to trim3..trim0 |
| MEASURE | `MEASURE settle window frequency` | wait `settle` seconds, capture `window` seconds of out and return its amplitude at `frequency` in volts |
| LOG | `LOG line` | print or store a line (default `puts`) |

The first MEASURE of a part is asked to wait 300 us, counted from vdd and iref in range, and every later one 2 us.

The live testbench (`benches/live.tcl`) runs the procedure on one transient of the macro from 0 V: the supply ramps in 10 us, the tone starts at the end of the ramp, APPLY changes the trim pin drivers where the transient has stopped, and MEASURE runs the transient on by the wait and the window. The trim testbench (`benches/trim.tcl`) starts the macro from its operating point, discards its own 14 us of tone start in place of the power-up wait, and then changes the codes where its transient stops, with the procedure's 2 us wait. The calibration run (`trim/calibration.tcl`) runs the procedure on the model. A tester implements the commands with its pin drivers and digitizer, and can use `measure::tone_amplitude` on the captured samples.

The live testbench at every corner and crossing chose the same code as the trim testbench, with the gain at that code between 23.87 and 24.06 dB and every live gain within 0.0056 dB of the same code from the operating point (`signoff run signoff/preamp.toml` of 2026-12-24 05:18 UTC, extracted macro).

## Calibration record

`make calibration` trims 400 virtual parts of the model with this procedure at every corner, and 2000 at the corner with the most refusals or the noisiest reading, with the mismatch spread of the transistor trim sweep and the noise of the part and of the tester added to every capture, and holds each code at 0, 27 and 85 C. Its record, with the spread before and after trim, the yield and the test time, is kept in `doc/calibration.md`. In the run of 2026-12-24 02:31 UTC, made on the extracted core with the bias blocks from their schematics before they were drawn, every part was trimmed and stayed within 24 +/- 0.5 dB, and no part was refused, which bounds the refusal rate below 0.19% (95%) at ss_cold_low_passives, where 2000 parts were trimmed.
