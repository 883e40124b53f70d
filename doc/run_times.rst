Run times
=========

Every bench runs ngspice on one thread (``num_threads=1``) with Gear integration at
``reltol=1e-3`` and a maximum step of 20 ps (10 ps at 2 GS/s). The table gives the CPU time of one
run of each bench with the extracted array, taken by ``python3 python/variants.py halved -j 3``
(the tt column, its runs at the full step) and ``python3 python/variants.py times -j 4`` (ss_hot),
with ``/usr/bin/time`` around ``signoff sim`` (user plus system seconds, simulation and
post-processing). Both shared the machine's eight cores with a whole ``signoff run``, so the times
are somewhat high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - tt (s)
     - ss_hot (s)
   * - static
     - 64 codes at 1 GS/s with the clock running, one period a code (two at ss)
     - 115
     - 143
   * - ramp
     - the static staircase, then 132 periods at 1 GS/s
     - 317
     - 284
   * - spectrum
     - 136 periods at 1 GS/s
     - 255
     - 168
   * - spectrum_2g
     - 136 periods at 2 GS/s
     - 156
     - 146
   * - glitch
     - 14.5 ns, 10 ps maximum step
     - 39
     - 35
   * - latch
     - 11.5 ns at 1 GS/s and 5 ns at 2 GS/s
     - 49
     - 43
   * - timing
     - two runs of 20 ns at 1 GS/s and two of 10.5 ns at 2 GS/s
     - 183
     - 146
   * - weights
     - model block runs (20 operating points, two AC runs, 11.5 ns whole circuit), model in Icarus
     - 41
     -
   * - model
     - the block runs above, the model's tone, and 136 periods at 1 GS/s on the transistors
     - 373
     -
   * - logic
     - the front end and the model in Icarus, no corners
     - 13
     -
   * - flow
     - the front end through the stock OpenROAD flow, no corners
     - 60
     -

These are the user and system seconds of single ``signoff sim`` runs of the circuits with master
latches, taken with ``/usr/bin/time`` or the shell's ``time``, while other runs shared the
machine's eight cores, so they are somewhat high. The static time at tt ranged from 115 to 164 s
with the load; the ramp at tt is the longest run of spectrum length, against the 8-minute budget.

The whole ``.ci/run`` on a clean clone of commit 9d06dac with an empty HOME (tests, the layout,
both configurations with the static bench's 30 mismatch samples at tt, the five faults and the
datasheet) took 22 minutes 34 s on eight cores and 146 CPU-minutes, with only short test runs
beside it. ``signoff run signoff/piadac.toml --release`` in the work tree at commit cc9bdb1 took
21 minutes 42 s and 143 CPU-minutes; it exited 0 with SIGNOFF OPEN, its only open item being
decoder_spread, recorded as out of reach.

Halved step
-----------

Each bench ran once more at tt with every maximum step halved (10 ps, and 5 ps for the glitch and
the 2 GS/s tone), by ``python3 python/variants.py halved``, on the single-latch cells of commit
48f23f3. No figure moves by more than the plan's 0.5 dB or 0.05 LSB. With the master latches only
the static bench was run again at half its step, and it moves INL and DNL by under 0.0001 LSB
(``doc/notes/static_staircase.rst``); the other benches were not.

.. list-table::
   :header-rows: 1

   * - Figure
     - Full step
     - Halved step
     - Change
   * - static INL (LSB)
     - 0.00915
     - 0.00915
     - 0.00000
   * - static DNL (LSB)
     - 0.00372
     - 0.00372
     - 0.00000
   * - ramp settling error (LSB)
     - 0.1068
     - 0.1045
     - -0.0024
   * - SFDR, 1 GS/s (dBc)
     - 42.941
     - 42.968
     - +0.027
   * - SFDR, 2 GS/s (dBc)
     - 42.574
     - 42.574
     - 0.000
   * - glitch impulse (pV s)
     - 0.0707
     - 0.0646
     - -0.0061
   * - CK to switch crossing (ps)
     - 161.02
     - 160.97
     - -0.05
   * - on against off crossing (ps)
     - 0.23
     - 0.38
     - +0.16
   * - hold margin (ps)
     - 20.7
     - 21.4
     - +0.7
   * - setup margin (ps)
     - 57.6
     - 58.4
     - +0.8
   * - decoder spread (ps)
     - 34.66
     - 34.77
     - +0.11

The halved runs took 1.1 to 1.5 times the CPU time of the full-step runs (the ramp 463 s against
378 s).
