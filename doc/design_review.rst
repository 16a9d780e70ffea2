Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, again after the first circuit changed it, and once more after the repairs of the first circuit. Each finding below names the failing case, its severity, the fix and the test or run that covers it. Figures of the first three tables are from the schematic, and figures of the last two from ``signoff run signoff/preamp.toml`` with the core extracted from its layout.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every PMOS in pfet_01v8 (threshold near 1.1 V at ss, 0 C), ``out`` sits at 1.45 V at 1.62 V and the output fingers fall into triode.
     - blocker
     - Tail, load array, switches and bias PMOS are pfet_01v8_lvt. The output diode stays pfet_01v8 at the input's current density.
     - ``make headroom`` at ss, 0 C, 1.62 V for codes 0 and 15 (every margin positive, the smallest 0.16 V on the sink), the function and psrr rows at ss.
   * - R2
     - An output current source beside the output PMOS makes the gain exponent move with the code, and the first step reaches 0.303 dB.
     - serious
     - Every finger carries the same current at every code and a disabled finger's gate moves to ``hold``.
     - trim_span and trim_step rows at every corner (largest step 0.290 dB at ss).
   * - R3
     - The gain equation omits the current split at ``fold`` (0.82 to 0.90), so the model would miss by about 1 dB.
     - serious
     - Gain is gm_in s k / g_out. The cascode is wide and in weak inversion, and the sink is degenerated.
     - function_typical row. ``make headroom`` prints s = 0.963 at ss, 0 C. The model row is pending.
   * - R4
     - 160 input fingers give 1.1 to 2.9 ohm of gate resistance.
     - serious
     - 240 fingers of 12 um in four rows, three poly contacts at each end of every finger and gate straps on metal1 to metal3 at both ends of every row.
     - gate_resistance row of ``signoff/core.toml`` (0.874 ohm at ss, from the drawn gate) and the layout fault ``input_gate_one_end`` (2.64 ohm at ss, caught).
   * - R5
     - A 200 kohm, 150 pF sink filter leaves ``out`` 3% low at 210 us at ss, 0 C.
     - serious
     - 50 kohm with 300 pF for the sink and tail filters (15 us).
     - startup row, 0.026% at ss.
   * - R6
     - The cascode current is a difference of the sink and input currents, so small mirror errors move it eight times larger.
     - serious
     - Tail replica with a held drain, and the servo fallback on the current-source gate (see C4).
     - gain row at 0, 27 and 85 C at each corner and gain_mismatch over 20 samples (23.71 to 24.28 dB).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Noise, f_low and f_high are bound to the extracted core, but the benches include the schematic core, so wiring added by the layout would not move them.
     - serious
     - The core is drawn, and ``signoff/preamp.toml`` lists it with its layout, so every bench simulates its extracted netlist and fails when the layout is missing.
     - Every row of ``signoff/preamp.toml``. The results table names the extracted core.
   * - C2
     - The tail replica's scaled input copy drains into the sink's reference diode near 1.0 V, so it falls into triode and stops tracking the tail.
     - serious
     - The copy drains into the reference sink below a replica cascode fed by the cascode reference current, and the sink gates come from that cascode's drain, so the replica drain sits at the ``fold`` level.
     - replica_source row (at most 0.54 mV from the input source) and replica_drain row (at most 62 mV from ``fold``), both kept in the project configuration.
   * - C3
     - With 146 current-source fingers on ``hold``, the ``hold`` filter adds a pole near 50 kHz and f_low reaches about 106 kHz cold with low passives.
     - serious
     - The current-source fingers take their gate from the servo, not from ``hold``, so ``hold`` carries only the 15 switched fingers and its low-frequency effect at code 8 is 0.14 dB. Its time constant is at least 20 us to keep the trim span.
     - f_low row at every corner and crossing, the crossing with low passives at ss included (at most 83.6 kHz, at ff, 0 C).

Review of the changed plan
--------------------------

The first circuit changed the plan in four places: the servo on the current-source gate (C4), the ``hold`` filter of 20 us, the degenerated sink and the cascode gate built as a cascode copy on a level resistor. These were reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4
     - The output current is the cascode current less the current-source fingers, and a 2% tail replica error moves it by 40%. The held gain spread from 22.2 to 33 dB over mismatch.
     - blocker
     - A servo compares ``mirror`` with nine reference units at 10 uA and drives the current-source gate through 1.5 Mohm into 600 pF (loop gain estimated near 70, crossover near 13 kHz).
     - gain_mismatch row, f_low and stability rows, startup row.
   * - D1
     - With 100 kohm to the bias diode the servo is a proportional stage with a loop gain of 3 to 4.4, so a fifth of any cascode-current error still reaches the output current.
     - serious
     - 1.5 Mohm to the bias diode and 600 pF to vdd, a loop gain estimated near 70 with the crossover near 13 kHz.
     - gain_mismatch row (23.71 to 24.28 dB), f_low row.
   * - D2
     - With a 1/8 input pair the servo tail is left 0.07 V at ss, 0 C, 1.62 V, under its 0.17 V saturation voltage, and carries half its current, which halves the slew at start-up.
     - serious
     - The pair is 8/8, and the tail keeps 0.06 V of margin there.
     - ``make headroom`` prints the servo tail margin. startup row.
   * - D3
     - At ff the held gain falls by 0.40 dB from 27 C to 85 C. A code that lands below 23.90 dB at 27 C would miss 23.5 dB at 85 C. ``fold`` rises by 20 mV while the input source falls by 100 mV, so the current split falls from 0.959 to 0.943.
     - serious
     - Fixed by V4 below. The drift came mostly from the tail current, which rose with its source-drain voltage, and only in part from the current split.
     - gain row at every corner and crossing (23.961 to 24.123 dB).
   * - D4
     - Noise reaches 1.47 nV/rtHz at ff, 85 C, 1.62 V and 1.45 nV/rtHz at ss, 85 C, against 1.5, before the drawn gate resistance adds about 0.01 nV/rtHz.
     - minor
     - Fixed by V5 below.
     - noise row at every corner and crossing on the extracted core (at most 1.383 nV/rtHz).

Review of the first circuit
---------------------------

The netlists were read and the benches run outside CI on scratch copies, at the crossings of the specification's ranges and with the loops opened.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The crossings ran only as ``make crossings``, and the crossings with the passives against the transistors were said to be out of reach. ff at 85 C, 1.62 V with high passives gave an untrimmed gain of 23.19 dB and a start-up error of 0.13%.
     - serious
     - The five crossings are corners of ``signoff/preamp.toml`` with every row of the specification: ss at 85 C, ff at 0 C, ff at 85 C and 1.62 V, ss at 0 C and 1.62 V with low passives, ff at 85 C and 1.62 V with high passives.
     - Every row at eight corners. The worst crossing figures are 1.383 nV/rtHz (ff, 85 C, 1.62 V), 83.6 kHz (ff, 0 C) and an untrimmed gain of 23.40 dB (ff, 85 C, 1.62 V, high passives).
   * - V2
     - The stability of the servo and of the replica loop was not shown.
     - serious
     - Loop-gain benches wire the macro's blocks with a series source at a gate: between ``mirror`` and the servo's sense input, and between ``gref`` and the reference sink's gate, which is now a port of the bias block.
     - servo_margin and replica_margin rows, at least 60 degrees at every corner (91.8 degrees at ss with a 27 kHz crossover, and 104.2 degrees at ff, 0 C).
   * - V3
     - The trim span was 4.065 dB at ff against 4.0, and the largest step 0.290 dB at ss against 0.3, before any wiring.
     - serious
     - The 17 current-source fingers sat 0.08 V from triode at ff, 85 C, and their conductance at ``mirror`` cut the span. There are now 34 of them.
     - trim_span and trim_step rows on the extracted core: at least 4.221 dB (ff) and at most 0.292 dB (ss), against the aims of 4.12 dB and 0.295 dB.
   * - V4
     - The held gain fell 0.40 dB from 27 C to 85 C at ff, and reached 23.69 dB.
     - serious
     - The tail, its diode and its replica are L 1 instead of 0.5, because the short tail's current rose 12% from 0 C to 85 C with its source-drain voltage.
     - gain row at every corner and crossing: 23.961 to 24.123 dB against the aim of 24 +/- 0.35 dB. ``make supply-ends`` holds the code at both supply ends of each process corner (see the README).
   * - V5
     - The noise reached 1.47 nV/rtHz at ff, 85 C, 1.62 V, against 1.5.
     - minor
     - The sink is 192 fingers of 12/2 on 180 ohm instead of 96 of 12/4 on 120 ohm, the cascode is L 0.5 instead of 0.15, and the tail leg is 30 uA with the unit current raised to 1.25 uA to keep the gain.
     - noise row on the extracted core, at most 1.383 nV/rtHz (ff, 85 C, 1.62 V) against the aim of 1.45. The drawn gate resistance (0.874 ohm at ss) is not in that figure, and adds about 0.005 nV/rtHz in quadrature.

Review of the repaired plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Driven only through the 1.5 Mohm into 600 pF (0.9 ms), ``xgate`` would start near vdd after the ramp and not settle by 210 us, leaving ``out`` 4.8% high.
     - blocker as reported
     - None needed. The servo pair's output is ``xgate`` itself, so its 5 uA tail slews the 600 pF directly, and the 1.5 Mohm only sets the proportional path. The plan's wording was unclear there.
     - startup row, from 0 V with ``uic``. The bench now prints ``xgate``: 1.606 V at 10 us and 0.796 V at 210 us against 0.796 V at 1 ms at ss.
   * - E2
     - Over mismatch, binary steps can exceed 0.3 dB, because the nominal steps are 0.287 to 0.292 dB and a unit's gm varies by about 3.8%.
     - serious
     - The load units are 2.8/3 instead of 0.84/1, a third of the threshold mismatch, and the fixed groups hold 55 units a side instead of 52, which brings the nominal steps to 0.277 to 0.280 dB. Units of four times the area alone gave up to 0.315 dB on the schematic. The larger gates at ``mirror`` lower f_high from 32.8 to 13.0 MHz at its worst corner.
     - trim_step_mismatch row over the 20 samples at tt on the extracted core: the largest step of each sample lies between 0.279 and 0.292 dB (sigma 0.0035 dB) and the span between 4.104 and 4.148 dB. The span row holds at least 4.093 dB (ff).
   * - E3
     - From code 8 the gain can rise by only 1.96 dB at ff, because code 8 lies above the middle of the array (k = 1 at code 7.5).
     - minor
     - None. The span row reads the specification's +/-2 dB as a 4 dB span, which is met, and the trim search reaches 24 dB at every corner and mismatch sample.
     - trim_span row, gain and gain_mismatch rows.
   * - E4
     - The rule that the fold sink stays under half the input's gm had no row, and the sink's raw gm is 1.25 times gm_in.
     - minor
     - The measure is the degenerated sink's transconductance, taken at 500 kHz as the ratio of the sink-gate and input paths to ``out``.
     - sink_gm row, at most 0.5 at every corner (0.157 to 0.215, the largest at ff, 85 C, 1.62 V).

Review of the drawn core and the model
--------------------------------------

The trim procedure and the model were run as a tester and a system designer would run them, on the extracted core at the corners. Figures in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The procedure waited 14 us after power-up. On a live part code 8 read 35.57 dB there, and the part was refused. No testbench saw it, because the trim testbench starts every code from the operating point.
     - serious
     - The procedure waits 200 us from vdd and iref in range, the start-up row's time, and counts it in the test time. A code change waits 2 us.
     - live_code, live_gain and live_settle rows: the live testbench trims the macro from 0 V on one transient and picks the trim testbench's code at every corner, at 24.028 to 24.123 dB, with every live gain within 0.004 dB of the same code from the operating point. The planted fault ``no_powerup_wait`` fails live_code.
   * - P2
     - A part with trim3 and trim0 crossed was accepted at code 14 with 23.78 dB, a part with trim3 stuck high walked nine codes, a refused part reported no test time, and the document's tie rule was not the code's.
     - serious
     - Every gain change is checked against the nominal step of 0.29 dB as soon as it is measured (refused beyond half of it, in sign or size), and the chosen code against its four one-bit neighbours. A refused part returns its reason, codes and test time. A tie goes to the lower code in the code and the document.
     - ``tests/procedure.test``: the crossed part, a stuck bit and a falling part are refused on the model within three codes, and on gain lines every crossed, stuck or inverted part is refused for gains at code 8 from 21.8 to 26.9 dB.
   * - P3
     - The model lumped every supply path into one admittance fitted at 1 MHz, where the rejection row judged it. At tt it was 15.1 dB too high at 100 kHz and 8.8 dB too low at 10 MHz.
     - serious
     - The supply currents into the input's source node (tail and input device), into ``mirror`` (fold, servo and ``xgate`` ripple) and into ``out`` (load alone) are measured on their own blocks. The bias blocks' ripple matters because the reference current of the testbench follows vdd.
     - model_psrr, model_psrr_100k and model_psrr_10m rows, within 0.14, 0.70 and 0.64 dB at every corner.
   * - P4
     - The block testbenches were biased at the whole macro's levels, the unit counts were typed in three places, negative weights were accepted, and the blocks lacked the core's wiring, so f_high was 4 to 10% high.
     - moderate
     - The blocks are biased from the bias blocks run alone with 20 uA into iref, and each level is printed beside the macro's (within 0.01 mV). The unit counts are read from the load cell in one place, negative or fractional counts are refused, the block decks are plain decks with ``.param`` lines, and the core's wiring, the mirror to out coupling and the lag of the trim switches are in the model.
     - model_f_high row, tightened from 15% to 5% and met within 2.1% at every corner. ``tests/units.test`` and ``tests/model.test``.
   * - P5
     - The calibration record covered tt only, held the part offset constant over temperature, and added white noise up to the capture's Nyquist rate, although the procedure allowed 4 samples a cycle with no filter, which reads about 0.2 dB of sigma.
     - moderate
     - Parts are drawn at every corner and crossing with the mismatch terms of the trim sweep at 0, 27 and 85 C, drawn together over temperature. The digitizer is stated (100 MS/s, no anti-alias filter, 60 uV rms of its own noise, 0.2 nV/rtHz of tone source noise), and the part's noise is shaped by the output pole and aliased at that rate.
     - ``make calibration`` of 2026-12-23 15:50 UTC on the model: every trimmed part within 24 +/- 0.5 dB at every corner, a reading sigma of 0.032 to 0.035 dB, yields of 98.25 to 99.75% with their 95% intervals. The 1 to 7 good parts in 400 refused on a step check stay open in ``signoff/pending``.
   * - N1
     - ``make`` on a fresh clone stopped with no drawn core for every row.
     - serious
     - The results target builds the layout and installs the packages that it runs, as ``make test`` does. At tt alone the replica drain offset (1.76 mV against 100 mV) was then taken by the sign-off command for a figure without its unit prefix, so the replica bench lists it as printed in mV, as it already did the source offset.
     - ``make`` run on a clean clone with an empty HOME, which printed the table at tt after 2 minutes 16 seconds.

Review of the live trim
-----------------------

CI ran on a clean clone with an empty HOME, and the live testbench and the model's rejection were run outside CI on unseen cases. Both held. The findings below were left.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The procedure refused 1 to 7 good model parts in 400 at each corner, mostly on the step from code 7 to 8. A step between two readings carried about 0.048 dB of noise against the check's margin of 0.145 dB, because a 100 uV tone gives only 1.6 mV at ``out`` and the unfiltered 100 MS/s digitizer aliases the part's wideband noise into each 16 us window. A larger tone is not free: against 100 uV the gain rose 0.04 dB at 1 mV and 0.52 dB at 3 mV at tt.
     - serious
     - The tone is 300 uV. The rise is the signal path's own expansion, not a shift of its bias: with the source node, ``hold`` and ``xgate`` each held by a large capacitor in a scratch copy of the tone testbench, the rise at 3 mV grew from 0.52 to 1.41 dB, so the servo's shift of ``xgate`` takes back more than half of it. ``mirror`` swings 118 mV with a second harmonic of 15% at 3 mV, because the load units carry about 1.25 uA each and the signal swings that current by a large fraction. The tone_error row holds the tone's gain within 0.02 dB of the small-signal gain at every corner, and the linearity testbench gives the input amplitude at which the gain departs by 0.1 dB.
     - tone_error row, 0.0032 to 0.0072 dB, and an input range of 1.41 to 1.88 mV for 0.1 dB (``signoff run signoff/preamp.toml`` of 2026-12-23 23:05 UTC). ``make calibration`` of 2026-12-23 22:40 UTC on the model: a reading sigma of 0.011 dB, no part refused of 400 at each corner and of 2000 at ss_cold_low_passives, a 95% upper bound of 0.19% there, and every part within 23.68 to 24.20 dB. ``tests/procedure.test`` still refuses every crossed, stuck, inverted and falling part.
   * - T2
     - ``.ci/run`` took 127 minutes of user CPU and 3 of system, more than an hour on a 2-core machine. The trim testbench took about 72 CPU-minutes, 64 runs of about 68 s, each solving the operating point again at every code with a 20 ns step.
     - serious
     - The trim testbench solves the operating point once and changes the codes where its transient stops, as a tester does, and solves it again only for the held temperature. The tone runs at a 100 ns step (20 points a cycle, 0.0014 dB above a 20 ns step at tt and the same at every code) with only ``out`` saved, the start-up testbench steps at 1 us at most, and the trim sweep alters the pin drivers instead of reloading the deck. The model testbench reads the signal gains at 100 kHz, 1 MHz and 10 MHz from its band sweep, seeds the macro's operating point with the bias deck's levels, runs its block decks in two sections with only the vectors that it reads saved, and stops the model's edge sweep past each edge, with every printed figure unchanged at tt, ss and ff. Every row, corner, sample and planted fault is kept.
     - CI section of the README, written by ``doc/ci_profile.tcl`` from the run folders of the CI run on a clean clone of 2026-12-23 23:17 UTC: 37.8 CPU-minutes for ``signoff/preamp.toml`` (113.5 before) and 2.5 for ``signoff/core.toml``, with the trim testbench at 16.3 minutes in 64 runs, and 41.0 CPU-minutes for the whole ``.ci/run`` with the unit tests.
   * - T3
     - ``trim::search`` measured and recorded a code in two near-identical branches, and ``procedure::trim`` kept its own lists of codes and gains, because a refusal raised as an error did not return the search's.
     - moderate
     - ``trim::gain`` measures a code once, records it and checks it against a given code. A refused search returns its status, reason, codes and gains, and the procedure keeps that one record of the part.
     - ``tests/trim.test`` (a refused search returns the codes up to the refusal, at a walk step and at a neighbour) and ``tests/procedure.test``, unchanged, which still refuses every crossed, stuck, inverted and falling part.
   * - T4
     - ``lib/`` and ``trim/`` carried their own complex arithmetic, Gaussian elimination, normal equations, normal draw and spread beside tcllib, which the project already installs.
     - moderate
     - math::complexnumbers, math::linearalgebra (solveGauss for the tone fit, leastSquaresSVD with a check of its singular values for the group-weight fit) and math::statistics (random-normal, seeded by srand, mean and stdev) replace them. The input checks stay.
     - ``tests/model.test``, ``tests/measure.test`` and ``tests/calibration.test``: known answers, garbled and singular inputs, and a seeded draw that repeats. The model testbench printed the same figures before and after at tt.

Review of margin for the application
------------------------------------

The whole macro was run on its extracted core with the external parts off nominal, and the noise was swept over frequency, on scratch copies outside CI. The findings A1 to A4 and L1 to L3 below come from that review. The figures in the last column come from ``signoff run signoff/preamp.toml`` of 2026-12-24 01:49 UTC and ``signoff run signoff/core.toml`` of 2026-12-24 01:18 UTC, with the core extracted from its layout and the bias, cascode bias and servo blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At 37.6 nF (47 nF less 20%) f_low was 100.01 kHz at ff_cold, and at 42.3 nF (less 10%) 90.97 kHz there. gm_in against 47 nF gives only 79.5 kHz at ff_cold. The rest came from the servo, whose crossover of 25 kHz is a second high-pass edge on ``mirror``, and code 15 raises it further.
     - serious
     - The bypass capacitance and ESR are board parameters (``bypass_c``, ``bypass_esr``), and the datasheet states at least 42.3 nF effective and at most 0.5 ohm. The servo's pair runs on 2.25 uA instead of 5 uA into 3 Mohm instead of 1.5 Mohm, so its crossover falls to 10.8 to 13.7 kHz with a loop gain near 75. gm_in itself was left: a PTAT share of the tail current made on chip from a thermal voltage over a poly resistor follows the resistor corner (+/-14%), which lands on the same cold, low-resistance crossing.
     - f_low_bypass_low row at codes 0, 8 and 15, at most 90 kHz: 69.3 to 89.5 kHz (ff_cold, code 15). noise_bypass_esr row, at most 1.5 nV/rtHz at 0.5 ohm: 1.326 at worst.
   * - A2
     - At iref less 20% the noise was 1.508 nV/rtHz at ff_hot_low_supply, and at iref plus 20% f_low was 94.4 kHz at ff_cold. Every current follows iref.
     - serious
     - The reference scale is a board parameter (``iref_scale``), and the datasheet states 20 uA +/- 10%. The rows combine the low reference with the noise and the high reference with the minimum bypass.
     - noise_iref_low row, at most 1.45 nV/rtHz at 18 uA: 1.084 to 1.374. f_low_tolerance row, at most 100 kHz at 42.3 nF and 22 uA: 74.6 to 95.9 kHz.
   * - A3
     - The input's own flicker corner was near 120 kHz, so at 500 kHz its 1/f part was 19% of its noise power, and the stretch row (1.1 nV/rtHz at tt) stood at 1.188.
     - serious
     - The input device is 240 fingers of 24/1 instead of 12/0.5, four times the gate area at the same W/L, so gm, f_low and the gate's squares are kept. The output diode follows to 14 fingers of 24/1 at the input's current density, and the tail replica's copy to five. The input capacitance is 28.4 pF at tt (7.8 before), a pole of 549 to 580 MHz against the 10 ohm source (schematic), far above f_high. The sink went to 15/2.5 fingers at the same W/L. The stretch row stays missed after three recorded attempts in the design failures, because the white floor at 5 MHz is about 1.08 nV/rtHz.
     - noise row: 1.045 to 1.319 nV/rtHz (ff_hot_low_supply), so at most 1.35 at every corner and crossing. noise_stretch row, 1.125 at tt, missed and listed in ``signoff/pending`` with its analysis.
   * - A4
     - The largest step over the 20 mismatch samples at tt was 0.297 to 0.339 dB against 0.3, because the groups of 0.84/1 units carried 1.1 to 2.9% of current error, which adds at the carry from code 7 to 8.
     - serious
     - The units are 2.8/3 (ten times the area, W/L 0.93 to keep ``mirror`` up at ss), with 55 fixed units a side for a largest nominal step of 0.28 dB, placed about a common centroid in four rows of the load array. The servo's reference diode is eight of the new units. The cost is f_high, whose dominant pole is ``mirror``.
     - trim_step_mismatch row, at most 0.3 dB in each sample: 0.280 to 0.293 dB. trim_span 4.10 to 4.14 dB, trim_step 0.278 to 0.280 dB. f_high 12.8 to 15.3 MHz, and the f_high_tolerance row (codes 0 and 15, 18 uA) 10.73 MHz at worst against 10. ``make calibration`` of 2026-12-24 02:31 UTC on the model: group weight errors of 0.29 to 0.98% (1.0 to 3.1% before), no part refused, every part within 23.75 to 24.28 dB.
   * - L1
     - The fold sink's two rings and the cascode's ring reached vss only through about 1 kohm of local interconnect. No run saw it, because the extraction merges the substrate into one node.
     - serious
     - Every fold ring carries metal1 with contacts along all four sides, joined by a metal1 vss bus on each side of the block to the vss port.
     - A metal-only trace of the drawn GDS, run outside the repository, reached all 30 points on the ring sides from the core's vss pin (1 of 24 before). ``signoff run signoff/core.toml``: DRC and LVS pass.
   * - L2
     - The rg testbench took the end poly, poly contacts and local interconnect from Magic's default extraction style at every corner and subtracted 180 to 206 ohm a finger with negative resistors. Extracted in ``ngspice(hrhc)`` the gate was 0.964 ohm at ss against 1.0.
     - serious
     - The gate net is extracted in the corner's own style (``ngspice()`` at tt, ``ngspice(hrhc)`` at ss, ``ngspice(lrlc)`` at ff) with every gate region made the body of a poly resistor, and each finger's channel is added at the kit's poly of the corner as a distributed line. The testbench refuses any negative resistor.
     - gate_resistance row of ``signoff/core.toml``: 0.68 ohm at tt, 0.82 at ss and 0.57 at ff. The planted fault ``input_gate_one_end`` gives 2.61 ohm at ss and fails it. ``tests/gate.test``.
   * - L3
     - ``bypass`` left the input's source bus on 4 um of metal3 for about 80 um, about 1.1 ohm in the source path, and the n-well under each input row was fed only from its ring's sides. No run saw either, because the core is extracted with capacitance only.
     - moderate
     - The input block has a metal4 source plane over its whole area, labelled ``bypass`` at the core's edge, and each n-tap ring is strapped on metal1 all round. The noise testbench measures the drawn input's gate, source and well networks in the corner's style and puts them in series with the input. The whole core extracted with resistance was tried and made a noise run about 20 times as long.
     - noise rows, with 0.68 ohm of gate and 0.49 ohm of source and well wiring at tt.

The changed plan (A1 to A4) was then reviewed by a reviewer who had only the specification and the changed plan. Its findings and what was done with them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim law was read as leaving out g_out, on the assumption that the output diode carries only the enabled output units, which would give a span of 2.1 to 3.1 dB.
     - serious, as raised
     - No change. Every output unit conducts into ``out`` at every code, a disabled one from ``hold``, so the diode's current and g_out do not follow the code.
     - trimsweep over all 16 codes on transistors at every corner: span 4.10 to 4.14 dB, largest step 0.278 to 0.280 dB.
   * - R2
     - f_low of 87 kHz at 42.3 nF could not follow from 88.3 kHz of gm_in alone with a second high-pass edge added, and the code behind each figure was not given. Code 15 raises the servo's edge.
     - serious
     - The figures are from the ac testbench on transistors, not from first-order edges. The response below the band also carries the hold filter and the tail and sink filters, and the difference was not traced further. The figure behind each row now names its code and corner, the f_low rows run at codes 0, 8 and 15, and the servo was slowed once more for code 15.
     - f_low_bypass_low: 89.5 kHz at ff_cold, code 15. f_low_tolerance: 95.9 kHz there.
   * - R3
     - f_high was stated at code 8 only, and at code 15 with iref 10% low it falls further.
     - serious
     - A row judges f_high at codes 0 and 15 with 18 uA into iref. The margin stays thin, because a smaller unit would lose the step over mismatch and a larger unit current would move the gain.
     - f_high_tolerance row: 10.73 MHz at ff_hot_low_supply, code 15, against 10.
   * - R4
     - Only the first capture after power-up was checked, so a code change could leave the servo and ``hold`` settling.
     - moderate
     - No change. The code moves no current, because every unit carries its current at every code, so the servo does not move at a code change.
     - live_settle row, which takes the largest error over every live capture and not only the first: 0.0008 to 0.0047 dB.
   * - R5
     - Only f_low and noise were judged at the tolerance ends. Supply rejection rises with the bypass impedance, start-up is slowest with the low reference, and the gain moves with the ESR after trim.
     - moderate
     - Rows judge the supply rejection at 42.3 nF, 0.5 ohm and both ends of iref, and the start-up with iref 10% low. The gain after trim at other external parts than the tester's was not made a row, because it would rerun the trim search at every end. gm_in times 0.5 ohm is about 0.012, about 0.1 dB of the 0.33 dB left to the gain row's limit at worst.
     - psrr_tolerance row: 59.5 dB at worst against 34. startup_iref_low row: 0.36% at worst against 1%.
   * - R6
     - The procedure's nominal step of 0.29 dB is the old one (now 0.28), and its window of half a step accepts steps up to 0.43 dB.
     - minor
     - Left. The window is a screen for crossed, stuck and inverted pins, not for the step row, which the design meets over mismatch. Steps of 0.25 to 0.29 dB lie well inside it, and a tighter screen would refuse good parts on reading noise.
     - ``tests/procedure.test`` and the calibration record.
   * - R7
     - The stated test time of six codes is not the longest.
     - minor
     - The trim procedure states the longest test for a part with even steps, seven codes and 432 us.
     - ``tests/procedure.test``, case procedure_longest_test.

Review of the drawn macro
-------------------------

The bias block, the cascode bias and the servo were drawn, the ratio partners of the core's arrays were drawn inside them (L4, from the review of the drawn core), and the supply rejection in band (A5, from the review of margin for the application) was judged on the extracted macro. The figures in the last column come from ``signoff run signoff/preamp.toml`` of 2026-12-24 05:18 UTC, with the whole macro extracted from its layout and its parallel fingers merged, and ``signoff run signoff/macro.toml`` of 2026-12-24 05:08 UTC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L4
     - The ratio partners of the drawn arrays were schematic: the servo's eight-unit reference diode, the sink's four-finger and one-resistor reference of ratio 48 and the tail unit. They shared no centroid with the devices that they set. The cascode's 236 uA is the difference of the 1.63 mA sink and the 1.39 mA input, so 1% of error in the sink's ratio moves it by about 7%.
     - serious
     - The reference sink's two pairs are drawn in the middle of the lowest and the highest sink row, its resistor unit in the middle of the 48 units, and the reference diode as one more interleaved group of the load's array, with rfold, refg and unitref as core ports. The tail diode and the replica sit in the middle of the tail's two rows, the mirror's legs are interleaved with dummies, and the servo's pair is ABBA.
     - LVS of ``signoff/core.toml`` and ``signoff/macro.toml``. replica_drain row, 0.19 to 3.69 mV against 100. sink_gm row, 0.154 to 0.217 against 0.5. bias_tail_ratio row (bias block alone), 71.8 to 72.8.
   * - A5
     - At 1 MHz the rejection was 59.97 dB at ss, and at 100 kHz 47.6 dB at tt and 45.9 dB at ss, because the tail's output conductance turns supply ripple into current into the input's source, which only the external bypass holds.
     - moderate
     - The tail, its diode and its replica go from L 1 to L 2.5 at the same W/L, three lengths having been tried (design failures). New rows hold the rejection at 1 MHz at every corner and crossing and at 100 kHz at tt and ss, and the recovery after a supply step with iref held. The datasheet gives the rejection over frequency at tt and ss.
     - psrr_every_corner row, at least 60 dB: 63.87 to 67.36. psrr_100k row, at least 50 dB: 50.21 at ss and 51.89 at tt. supply_step_recovery row, at most 20 us: at most 6.9 us (ss).

The changed plan (the drawn blocks, L4, MIM over MOS and A5) was then reviewed by a reviewer who had only the specification and the changed plan. Its findings and what was done with them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The trim range was read as short of +/-2 dB, on the assumption that the output diode's current follows the code, which would put g_out under the code's control.
     - serious, as raised
     - No change. Every output unit conducts into ``out`` at every code, a disabled one from ``hold``, so the diode's current does not follow the code (as in R1 above). The changed plan did not say so.
     - trim_span row, at least 4 dB over the 16 codes: 4.109 to 4.144 dB.
   * - M2
     - The plan gave 1.36 mA for the input, 1.5 mA for the sink and 72 times iref for the tail, which do not add up at ``fold``.
     - moderate
     - The figures were those of the first cut. At tt the macro runs 1.39 mA in the tail and the input, 1.63 mA in the sink and 0.24 mA in the cascode (schematic operating point), and the cells' comments now give them. The tail sits 3% under 48 times its leg because its drain is nearer vdd than its diode's.
     - bias_tail_ratio row with the tail's drain at the input's source level: 71.8 to 72.8 against 72 +/- 5%. f_low rows at ff_cold on the extracted macro.
   * - M3
     - The cascode bias row's lower limit of 0.40 V passed a fold level at which the sink's fingers are out of saturation, since the 180 ohm drops about 0.3 V.
     - moderate
     - The lower limit is 0.50 V, the resistor's drop plus about 0.15 V for the fingers and 50 mV to spare.
     - cascode_fold_level row (cascode bias alone): 0.575 to 0.611 V.
   * - M4
     - Start-up within 200 us at ss was not shown, with the sink gate charged by 5 uA and ``xgate`` slewed by the servo.
     - moderate, raised as a suspicion
     - The MIM over the filters did slow it (design failures). The xgate filter keeps 30 MIM units instead of 60 (371 pF).
     - startup row, at most 1%: 0.398% at ss_hot. startup_iref_low row: 0.428% there.
   * - M5
     - Stability of the servo and the replica loop and the upper edge at code 15 were not shown in the plan.
     - minor, raised as a suspicion
     - No change. Rows hold them on the drawn blocks and the extracted macro.
     - servo_margin 92.8 degrees and replica_margin 104.5 degrees at worst. f_high_tolerance row (codes 0 and 15, 18 uA): 10.66 MHz at worst against 10.
   * - M6
     - The output diode's well, the reference resistor unit and the filters' values at other corners were questioned: a well on vdd would give about 38 dB of rejection, a 47:1 sink ratio 2% of error, and the filters were measured at tt only.
     - minor, raised as a suspicion
     - No change. The diode's well is on ``out``, and the reference unit is a 49th unit beside the sink's 48. The filters are measured at tt, and every row that depends on them runs on the extracted macro at every corner and crossing.
     - psrr rows above. LVS of the fold.
