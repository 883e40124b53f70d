Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported only faults that they
could show. The first circuits were then reviewed again from whole-circuit runs, and a second reading
of the plan added two cases of its own (S1 and S2). Each finding is kept below with its failing case,
its severity, the fix, and the test or run that covers it. Status is *done* where the fix is in the
design and its test or run exists, and *open* where part of it is still to come; every open item is
also listed in ``signoff/pending``.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The hold check compared the latch clock delay alone with the data path. With a seven-stage clock
       path and a three-stage decoder the next code reaches the latch 22 ps before it closes at
       ss_cold, and a racing MSB cell switches half a period early.
     - serious
     - Three inverting stages in all from the CLK pin to the latch clock, never longer than the
       shortest data path, so the 150 ps launch of the benches is pure hold margin.
     - Timing block bench (``benches/timing.sp``): rows hold_margin (launch at the rising edge of
       CLK) and setup_margin (launch at 400 ps) at every corner; the settle rows.
     - done: hold margin met at every corner and at the four crossings outside CI
       (``doc/notes/crossings.rst``)
   * - R2
     - rsil's temperature coefficient cancels its process spread at both first corners, so the
       headroom case (269 ohm at ss, 85 C, 1.08 V) was not in CI.
     - serious
     - The fourth corner ss_hot is the headroom corner.
     - fullscale, settle and sfdr rows at ss_hot.
     - done
   * - R3
     - Behind single input inverters the decoder gives 63 minus the code, which INL, DNL, SFDR and
       settling cannot see.
     - minor
     - Two-inverter input buffers and an even number of inversions to every true output.
     - The static bench fails unless the differential output rises from code 0 to code 63, and
       unless every switch pair agrees with the decoder map at all 64 codes
       (``tests/test_post.py`` plants a decoder with NAND and NOR swapped).
     - done
   * - R4
     - 15 units turning off and 16 turning on 5 ps apart at the 31-to-32 step make 0.95 pV s of glitch.
     - minor
     - T2 and T6 within 2 ps of T4, B2, B1 and B0, and every cell within 5 ps.
     - Latch block bench (``benches/latch.sp``, whole circuit): rows cell_skew (5 ps) and group_skew
       (2 ps) at every corner; glitch row (stretch) at every corner.
     - done
   * - R5
     - The glitch reference step had no start time, and a clean step read about 0.9 pV s.
     - minor
     - The reference is a single-pole step placed at the output's 50 percent crossing, and the figure
       is the magnitude of the net area.
     - ``tests/test_glitch.py``: a delayed ideal step reads zero and a planted doublet reads its area.
     - done
   * - R6
     - The differential swing was called 0.8 V peak. It is 0.4 V peak, 0.8 V peak to peak.
     - minor
     - Corrected.
     - ``tests/test_spectrum.py`` checks the fundamental amplitude of a tone of known size.
     - done
   * - R7
     - The VDDA budget omitted the reference current and the cascode bias branch.
     - minor
     - VDDA 2.6 mW, total at most 4.6 mW.
     - power row.
     - done
   * - R8
     - The longest runs (model bench, 2 GS/s spectrum, ramp) left no margin in 30 minutes of CI.
     - minor
     - Every run of spectrum length takes at most 8 minutes of one core at its slowest corner.
     - CPU time of every bench at tt and ss_hot, recorded in ``doc/run_times.rst``.
     - done: the model bench, the longest run, takes 251 s of CPU at tt and 241 s at ss_hot
   * - R9
     - The width (4 nm) and length (2 nm) terms of the PDK's mismatch model do not shrink with area,
       and raise sigma(I)/I at narrow widths.
     - minor
     - Both terms in the budget, unit source width at least 2 um.
     - ``make budget`` prints every term; inl and dnl rows.
     - done
   * - R10
     - An ideal DAC measured once a sample reads 3.3 dB better than the continuous waveform.
     - minor
     - The model's output is resampled and measured exactly as the transistors'.
     - model_agreement row and a model test that ideal parameters give 43.2 dBc.
     - done: ``tests/test_model.py`` holds the ideal zero-order hold to 43.2 dBc resampled at 32
       points a period and to 46.4 dBc sampled once a period, each within 0.1 dB; model_agreement
       is 0.015 dB at tt and 0.13 dB at ss_hot (outside CI)
   * - S1
     - The ramp bench sampled the output as the latches close, so a cell that races through a closed
       latch and is back before the sample passes unseen.
     - serious
     - settle_error_lsb is the largest error from mid-sample until the latches next open.
     - ``tests/test_settling.py`` (a code that passes a closed latch and is back by mid-sample is
       seen); the ramp bench at every corner; the ramp with data launched at the rising edge of CLK
       at ss_hot and ff_hot, outside CI.
     - done: at the rising edge the ramp reads 0.413 LSB at ss_hot and 0.078 LSB at ff_hot
       (``doc/notes/crossings.rst``)
   * - S2
     - The data setup limit had no value, so the front end could meet its flow at 1 GHz and still
       deliver data after the latches open.
     - serious
     - The setup limit is 400 ps after the rising edge of CLK at 1 GS/s (150 ps at 2 GS/s), confirmed
       by the timing bench; the front end's flow constrains its outputs to that window.
     - Timing block bench with the launch at 400 ps (row setup_margin); the spectrum at ss_hot
       launched at the limit; flow slack rows.
     - open: the macro meets its setup margin at 400 ps at every corner, and the tone at ss_hot
       launched at 400 ps keeps 42.8 dBc. The front end's flow constrains its outputs to that
       window and misses it by 0.069 ns at the kit's slow Liberty corner (125 C) after four
       recorded attempts (``doc/notes/frontend_timing.rst``, ``signoff/pending``)

First circuits
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11
     - SFDR at bin 61 is 38.1 dBc at tt and 33.7 dBc at ss_hot. A cell turning on reached the output
       22 ps sooner than one turning off, because the ratioed latch core was flipped by the decoder's
       unequal true and complement drivers.
     - serious
     - A latch core of two clocked inverters: D and DB only drive gates, and the core's own stacks
       flip it when CK rises, so both directions are the same mirrored circuit.
     - sfdr row at every corner; row on_off_skew (2 ps) of the latch block bench at every corner.
     - done on the extracted array: at most 0.47 ps between on and off crossings at every corner
       (``doc/notes/latch_core.rst``)
   * - R12
     - Clock insertion was 138 ps at tt and the complement outputs passed three stages, so the
       shortest data path was 40 ps.
     - serious
     - Four stages on every true and complement path, each latch pin driven by an equal inverter;
       a three-stage clock path.
     - Timing block bench, launch at 0 ps and at 400 ps.
     - done: with split decoder stacks and a clock chain skewed toward the closing edge, hold and
       setup margins hold at every corner (``doc/notes/decoder_timing.rst``)
   * - R13
     - The DC sweep of the whole circuit fails gmin and source stepping at every code.
     - serious
     - A transient staircase with CLK held low, 1.5 ns a code (``doc/notes/static_staircase.rst``).
     - static bench CPU time in ``doc/run_times.rst``; the dnl row's 30 samples in CI.
     - done
   * - R14
     - Benches stepped at 2 ps at most, seven times slower than needed.
     - serious
     - Transients step at 20 ps at most at 1 GS/s and 10 ps at 2 GS/s.
     - One halved-step run of each bench.
     - done: halving the step moves SFDR by at most 0.03 dB and settling, INL and DNL by at most
       0.003 LSB at tt (``doc/run_times.rst``)
   * - R15
     - CK to switch crossing took 283 ps at tt and 450 ps at ss_hot, so at ss_hot a one-LSB step had not
       settled at mid-sample.
     - serious
     - A faster latch core and a single inverting driver, 300 ps budget at every corner.
     - Row latch_delay (300 ps) of the latch block bench at every corner; settle row at every corner.
     - done on the extracted array: 161.0, 284.8, 268.2 and 105.6 ps at tt, ss_cold, ss_hot and
       ff_hot (``doc/notes/switch_lines.rst``)
   * - R16
     - Once the shortest path is lengthened for hold, a wide decoder spread closes the setup window.
     - serious
     - Decoder spread at most 15 ps at tt.
     - Rows decoder_spread (tt) and setup_margin (every corner) of the timing block bench.
     - open: setup margin met at every corner, so the 400 ps limit stands; the spread is 34.7 ps
       at tt after three recorded attempts (``doc/notes/decoder_timing.rst``, ``signoff/pending``)
   * - R17
     - A seven-unit cell patched only into the schematic array is no longer caught once the extracted
       array replaces it.
     - serious
     - One patch changes the schematic and the layout script alike; a nominal DNL run catches it.
     - Fault entries in ``signoff/piadac.toml``.
     - done: ``tests/faults/seven_units.patch`` ties one T1 unit off in the schematic array and in
       ``layout/array.py`` alike, and the row dnl_nominal (one nominal static run at tt) catches it
       at 1.0 LSB. The same patch is a second fault entry on the row model_weights, where the
       model's weight for that cell moves by 0.887 LSB
   * - R18
     - Long staircase levels and 30 samples of everything pushed CI past 27 minutes.
     - minor
     - Staircase levels of 1.5 ns in the static and ramp benches (1 ns left ss_hot unsettled), and
       every bench at ``reltol=1e-3``.
     - CI time in ``doc/run_times.rst``.
     - done
   * - R19
     - The model's block runs measure an output time constant of 86.5 ps at tt and 126 ps at ss_hot
       on the extracted array, against the plan's 60 ps, because the drawn output tree alone has
       115.8 fF of wiring.
     - minor
     - None in this release. Every row that the pole bears on is met, and the model takes the
       measured time constants.
     - settle row at every corner; ``doc/notes/output_pole.rst``.
     - not fixed, rows met: the settling error at ss_hot is 0.41 LSB against 0.5 LSB
