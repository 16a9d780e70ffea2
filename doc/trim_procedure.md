# Gain trim procedure

Every scrim-preamp part is trimmed once, at 27 C, to a midband gain of 24 dB. The procedure applies a 500 kHz tone to the input, measures the output amplitude at a few trim codes and returns the code to program into the four trim pins. The code is then held for the life of the part. It is written in `trim/procedure.tcl` and runs unchanged on the transistor testbench, on the real-number model and on a tester, because it reaches the part only through two commands that you supply.

## Connections

| pin | connection during trim |
|---|---|
| in | 500 kHz sine of 100 uV amplitude from a source of 10 ohm, 0 V DC |
| bypass | 47 nF to vss, with no more than 50 mohm ESR and 1 nH ESL |
| iref | 20 uA into the pin |
| trim3 to trim0 | driven to the code at CMOS levels of the part's supply |
| out | 2 pF, the next stage or a probe of equal load, read by the digitizer |
| vdd | the supply at which the part will be used, 1.62 to 1.98 V |
| vss | ground, the tone's return |

The part must be at 27 C and at its own supply, because the code is chosen for that supply.

## Sequence

1. Power the part, apply the tone and write code 8.
2. Wait 14 us after each code is written. This covers the settling of the bypass capacitor after the tone starts, and the transistor testbench discards the same 14 us.
3. Capture the output over 8 cycles (16 us) at no fewer than 4 samples a cycle. The amplitude is taken from a least-squares fit of a sine, a cosine and an offset at exactly 500 kHz, so the output's DC level and the noise outside the fit's bandwidth drop out.
4. The gain is the output amplitude over the 100 uV tone.
5. The second code is chosen from the first gain with the nominal step of 0.28 dB. From there the search moves one code at a time until two measured codes lie on either side of 24 dB, and keeps the one nearer to 24 dB (the lower code on a tie).
6. Program the returned code.

Most parts need two codes and some need three, so the analog test time is 62 us or 93 us a part (1 us to write a code, 14 us to settle and 16 us to capture, for each code). Handler and power-up time are not included.

## Refused parts

The procedure stops with an error, and returns no code, in three cases:

| message | meaning |
|---|---|
| `trim gain does not rise with the code at code N` | a measured gain is not above the gain of a lower code, so a trim pin, the trim array or the measurement is faulty |
| `part cannot reach 24.0 dB: G dB at code N (codes tried: ...)` | the target lies more than half a step (0.14 dB) beyond code 0 or code 15 |
| `output amplitude at code N: ...` or `amplitudes must be positive` | the measure command returned no valid amplitude |

A part that ends at code 0 or 15 within half a step of 24 dB is trimmed normally.

## Log

Each measured code prints one line, and the result one more:

```
code  8  amplitude 0.0015998 V  gain 24.0811 dB
code  7  amplitude 0.001548 V  gain 23.7957 dB
chosen code 8  gain 24.0811 dB  codes tried 8 7  tester time 62 us
```

## Connecting a tester

`procedure::trim APPLY MEASURE ?LOG?` takes two command prefixes and returns a dictionary with the chosen `code`, the `codes` and `gains` measured, the chosen code's `gain_db` and the analog test time `tester_s`.

| command | called as | must |
|---|---|---|
| APPLY | `APPLY code` | write the code to trim3..trim0 |
| MEASURE | `MEASURE settle window frequency` | wait `settle` seconds, capture `window` seconds of out and return its amplitude at `frequency` in volts |
| LOG | `LOG line` | print or store a line (default `puts`) |

The transistor testbench (`benches/trim.tcl`) implements APPLY as a change of the code parameter in the ngspice session and MEASURE as a transient whose output is fitted with the same sine fit. The calibration run (`trim/calibration.tcl`) implements them on the model, with the output noise of the noise testbench added to every capture. A tester implements them with its pin drivers and digitizer, and can use `measure::tone_amplitude` on the captured samples.

## Calibration record

`make calibration` trims 1000 virtual parts on the model with this procedure and holds each code at 0 C and 85 C. Its record, with the spread before and after trim, the yield and the test time, is kept in `doc/calibration.md`.
