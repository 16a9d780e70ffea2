Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and again after the first circuit changed it. Each finding below names the failing case, its severity, the fix and the test or run that covers it. Figures are from the schematic.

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
     - function_typical row. ``make headroom`` prints s = 0.944 at ss, 0 C. The model row is pending.
   * - R4
     - 160 input fingers give 1.1 to 2.9 ohm of gate resistance.
     - serious
     - 240 fingers of 12 um with contacts at both gate ends.
     - gate_resistance row and the layout fault, both pending until the core is drawn.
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
     - Not built yet. When the core is drawn, its extracted netlist must replace the schematic in these benches, which must fail when it is missing.
     - Listed as ``core_layout`` in ``signoff/pending``. The README and the results table say that these rows run on the schematic.
   * - C2
     - The tail replica's scaled input copy drains into the sink's reference diode near 1.0 V, so it falls into triode and stops tracking the tail.
     - serious
     - The copy drains into the reference sink below a replica cascode fed by the cascode reference current, and the sink gates come from that cascode's drain, so the replica drain sits at the ``fold`` level.
     - replica_source row (at most 0.54 mV from the input source) and replica_drain row (at most 62 mV from ``fold``), both kept in the project configuration.
   * - C3
     - With 146 current-source fingers on ``hold``, the ``hold`` filter adds a pole near 50 kHz and f_low reaches about 106 kHz cold with low passives.
     - serious
     - The current-source fingers take their gate from the servo, not from ``hold``, so ``hold`` carries only the 15 switched fingers and its low-frequency effect at code 8 is 0.14 dB. Its time constant is at least 20 us to keep the trim span.
     - f_low row (at most 81 kHz over the corners and crossings). The crossing with low passives at ss is pending (``passive_crossings``).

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
     - Not fixed. The gain row holds at 23.69 dB at ff, 85 C. Deriving the cascode level from the replica source, so that ``fold`` follows the input source, is the fix to try next.
     - gain row at ff, 85 C.
   * - D4
     - Noise reaches 1.47 nV/rtHz at ff, 85 C, 1.62 V and 1.45 nV/rtHz at ss, 85 C, against 1.5, before the drawn gate resistance adds about 0.01 nV/rtHz.
     - minor
     - Not fixed. The budget must be kept when the core is drawn.
     - ``make crossings``. The noise row on the extracted core is pending (``core_layout``).
