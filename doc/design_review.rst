Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported only faults that they
could show. The first circuits were then reviewed again from whole-circuit runs, and a second
reading of the plan added two cases of its own (S1 and S2). The macro built to that plan was
reviewed whole (R19 to R28), and so was the plan's second revision with a master latch in every cell
(R29 to R35). The project's own findings are S3, on the output pole, and S4, on power-up. Each
finding is kept below with its failing case, its severity, the fix, and the test or run that covers
it. Status is *done* where the fix is in the design and its test or run exists, and *open* where
part of it is still to come; every open item is also listed in ``signoff/pending``.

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
       CLK) and setup_margin (launch at 550 ps) at every corner, and the same at 2 GS/s; the settle
       rows.
     - done: with the master latches the 1 GS/s hold margin is 191 to 337 ps at every corner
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
     - The reference is a single-pole step of the output's own time constant, and the figure is the
       magnitude of the net area. Its start is set as in R24.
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
     - The setup limit is set after the rising edge of CLK and confirmed by the timing bench; the
       front end's flow constrains its outputs to that window.
     - Timing block bench with the launch at the limit (rows setup_margin and setup_margin_2g);
       flow slack rows.
     - done: the setup limit is 550 ps at 1 GS/s (250 ps at 2 GS/s) with the master latches, the
       margins are met at every corner, and the front end meets its flow with 0.023 ns of slack
       at the kit's slow Liberty corner (R19). At ff, -20 C, a crossing outside CI, the 1 GS/s
       setup limit is missed (``doc/notes/crossings.rst``, ``signoff/pending``)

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
     - done: the core stays as the de-glitch latch behind the master, and a cell turning on and one
       turning off cross within 1.14 ps of each other at every corner (``doc/notes/latch_core.rst``)
   * - R12
     - Clock insertion was 138 ps at tt and the complement outputs passed three stages, so the
       shortest data path was 40 ps.
     - serious
     - Four stages on every true and complement path, each latch pin driven by an equal inverter;
       a three-stage clock path.
     - Timing block bench, launch at the hold and setup limits of both rates.
     - done: the master latches close at CK rising, after the decoder's paths of the next code
       can reach them (R31)
   * - R13
     - The DC sweep of the whole circuit fails gmin and source stepping at every code.
     - serious
     - A transient staircase, now with the clock running (R32, ``doc/notes/static_staircase.rst``).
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
     - done with the master latches: 157.7, 247.7, 250.0 and 115.7 ps at tt, ss_cold, ss_hot and
       ff_hot (``doc/notes/master_latch.rst``)
   * - R16
     - Once the shortest path is lengthened for hold, a wide decoder spread closes the setup window.
     - serious
     - Decoder spread at most 15 ps at tt.
     - Rows decoder_spread (tt) and setup_margin (every corner) of the timing block bench.
     - open: the spread is 35.7 ps at tt after four recorded attempts and is carried as out of
       reach; the setup and hold margins it narrows are met at every corner at both rates
       (``doc/notes/decoder_timing.rst``, ``signoff/pending``)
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
     - Staircase levels of one period, two where VDDA is 1.08 V, in the static and ramp benches,
       and every bench at ``reltol=1e-3``.
     - CI time in ``doc/run_times.rst``.
     - done
   * - S3
     - The model's block runs measure an output time constant of 86.5 ps at tt and 126 ps at ss_hot
       on the extracted array, against the plan's 60 ps, because the drawn output tree alone has
       115.8 fF of wiring.
     - minor
     - None in this release. Every row that the pole bears on is met, and the model takes the
       measured time constants.
     - settle row at every corner; ``doc/notes/output_pole.rst``.
     - not fixed, rows met: the settling error at ss_hot is 0.41 LSB against 0.5 LSB

Built macro
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R19
     - The front end missed setup by 69 ps at the kit's slow Liberty corner: a flop and a port buffer
       into an 88 fF D pin against the single latch's 400 ps window.
     - serious
     - A master latch ahead of each de-glitch latch, capturing at CK rising; D pins of at most 10 fF;
       the setup limit at 550 ps at 1 GS/s and 250 ps at 2 GS/s.
     - Rows flow_slack_slow, d_pin, setup_margin and setup_margin_2g.
     - done: flow_slack_slow 0.023 ns; D pins 7.8 to 8.5 fF; setup margins positive at every corner
   * - R20
     - At 2 GS/s CK's high phase became a runt pulse at the slow corners, and SFDR fell to 27.4 and
       -30.6 dBc at ss_cold and ss_hot.
     - serious
     - A balanced clock block, CK and CKB distributed to the cells, pmos drivers drawn in fingers
       (``doc/notes/wide_pmos.rst``).
     - Row ck_high_2g (45 to 55 percent) of the latch bench; sfdr_2g (stretch) at every corner.
     - done: high phase 46.5 to 49.5 percent; sfdr_2g 38.6 dBc at ss_hot and 41.2 dBc at ss_cold
   * - R21
     - At ss_hot and code 0 the on unit's source, cascode and switch are all below PSP's saturation
       voltage, and its output impedance is about 1 Mohm.
     - serious
     - Stack budget from PSP's vdss, source and cascode saturated with 30 mV to spare.
     - Saturation-margin and output-impedance rows at every corner; settle at ss_hot and the split
       corner.
     - open: the unit and VBC are the next revision's (``signoff/pending``)
   * - R22
     - VBC comes from a 5 kohm diode and recovers from code-step kicks in 15 to 20 ns, about 0.2 LSB of
       history-dependent error; the ramp at ss, 85 C, VDDA 1.08 V and VDDD 1.32 V reads 0.551 LSB.
     - serious
     - VBC from a replica loop at most 500 ohm up to 100 MHz; the split-supply corner in CI.
     - settle at ss_hot_split; the VBC kick figure from the ramp.
     - open: next revision (``signoff/pending``)
   * - R23
     - Hold was measured at CK's 50 percent point while the PMOS stacks closed on a local inverter
       36 to 45 ps later.
     - serious
     - CK and CKB distributed to the cells with no local clock inverter; each margin measured where
       the master's clocked devices turn off (CKB through the nmos threshold, CK through VDDD less
       the pmos threshold, from threshold probes in the same run).
     - Timing bench rows hold_margin, setup_margin, hold_margin_2g and setup_margin_2g.
     - done: CK and CKB cross within 7 ps of each other at tt, ss_cold and ff_hot
   * - R24
     - The glitch reference started at the output's own 50 percent crossing, which absorbs a group
       skew: 5 ps read 0.28 pV s instead of 0.95 pV s.
     - minor
     - The reference starts at the unit-weighted switch-pair crossing of the step plus the delay of a
       one-cell step in the same run.
     - ``tests/test_post.py``: a 5 ps group skew, either group late, reads 0.98 pV s; 0 ps reads under
       0.001 pV s.
     - done
   * - R25
     - Only the array's own row read its log for a fallen-back operating point, the static bench's
       start-up guard passed at 10 percent of full scale, and the array's own row held its outputs at
       0.8 V.
     - minor
     - Every post reads its run's log; the guard at 90 percent of full scale; array_fullscale at each
       corner's lowest output.
     - ``tests/test_post.py`` with fallen-back, error, time-step, empty, missing and cut logs;
       ``tests/test_staircase.py``.
     - open: the log check and the guard are done; array_fullscale at the lowest output comes with
       the next revision's unit
   * - R26
     - VDDD took 4.8 mW at tt, 1.9 mW of it in a decoder sized for spread and 0.95 mW in ten local
       clock inverters.
     - minor
     - True-only decoder behind the master latches, no local clock inverters.
     - power row; power_vddd_mw of the spectrum bench.
     - done, above budget: VDDD 4.01 mW and VDDA 2.57 mW at tt, 6.58 mW in all against the 8 mW row
   * - R27
     - The model reports nothing for an X or Z on a D pin, a D change inside the forbidden window, a
       stopped clock or a misspelled parameter file, and ships no characterised parameters.
     - minor
     - Messages for each, a characterised tt parameter file, the interface in the datasheet.
     - Model tests with each bad input.
     - open: a later revision (``signoff/pending``)
   * - R28
     - The datasheet gave no pin capacitance, IREF compliance, output common mode, swing or time
       constant per corner, latency or timing diagram.
     - minor
     - All of them, per corner, from the runs.
     - The datasheet generator.
     - open: the D and CLK pin capacitance and the setup and hold limits are in; the rest comes with
       a later revision (``signoff/pending``)
   * - S4
     - The documents said the bias settles within tens of nanoseconds of power-up; from zero supplies
       IREF alone charges VBN, and VBN and VBC overshoot.
     - minor
     - The claim limited to a bias at its operating point.
     - none: documents only
     - done

Second revision
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R29
     - With VDDD at 1.08 V a saturated switch holds the common-source node near 0.41 V at ss, 85 C,
       below what the unit's source and cascode need.
     - serious
     - Resize the unit under the switch's ceiling and redraw the array; the replica's switch gate on
       VDDD.
     - The unit's saturation margins as a row at every corner.
     - open: next revision (``signoff/pending``)
   * - R30
     - A replica loop for VBC is a feedback amplifier with no stability or start-up row.
     - serious
     - Phase margin of at least 60 degrees and start-up as rows at every corner; the kick budgeted by
       its effect on the output.
     - Phase-margin and start-up rows of the bias.
     - open: next revision (``signoff/pending``)
   * - R31
     - With CK rising t_ins after the rising edge of CLK, the master latches would close as the next
       code arrives.
     - serious
     - CK is CLK inverted and delayed, so the masters capture at CLK falling plus t_ins, and t_ins
       lies between the 1 GS/s setup limit and the 2 GS/s hold limit at every corner
       (``doc/notes/clock_insertion.rst``).
     - Timing bench at both limits and both rates at every corner, with every cell checked to take
       each code at its own edge.
     - done: t_ins 352, 530, 541 and 259 ps at tt, ss_cold, ss_hot and ff_hot; the thinnest
       margins are 6.6 ps of 2 GS/s hold at ss_hot and 25.8 ps of 1 GS/s setup at ff_hot
   * - R32
     - A static staircase with the clock running would take 300 to 350 CPU-seconds a run, and CI 45 to
       60 minutes.
     - serious
     - Levels read in a window aligned to CK at the cells with the latency from the same run, each
       code held only as long as settling needs, at most 150 CPU-seconds at tt.
     - ``doc/run_times.rst``; CI time.
     - done: 115 CPU-seconds at tt with one code a period, 143 s at ss_hot with two
       (``doc/notes/static_staircase.rst``)
   * - R33
     - CK and CKB carry both latches' clocked devices, about 250 to 310 um of gate, so the clock
       alone takes 1.3 to 1.6 mW.
     - minor
     - VDDD budget 3.6 mW (clock 1.5), total 6.3 mW at tt.
     - power row and the VDDD share.
     - done, above budget: the clocked gate is 140 um on CK and 160 um on CKB; VDDD is 4.01 mW at tt
   * - R34
     - A window at the end of a two-period hold mixes about 20 percent of the previous level into each
       level.
     - minor
     - Window aligned to CK at the cells.
     - static bench.
     - done: each level is read an eighth of a period before the edge that captures the next
       code; the hold motion is 0.0034 LSB at tt and 0.0009 LSB at ss_hot
   * - R35
     - PTAT over rsil moves -1.35 and +1.05 percent from its 27 C value, and the reference core needs
       about 23 uA a branch for its noise.
     - minor
     - Drift defined from the 27 C value; core branch current in the budget.
     - Reference bench rows.
     - open: the on-chip reference is a later revision (``signoff/pending``)
