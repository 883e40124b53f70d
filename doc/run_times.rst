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
     - 64 codes of 1.5 ns, CLK low
     - 121
     - 105
   * - ramp
     - 64 static levels of 1.5 ns, then 132 periods at 1 GS/s
     - 378
     - 317
   * - spectrum
     - 136 periods at 1 GS/s
     - 261
     - 219
   * - spectrum_2g
     - 136 periods at 2 GS/s
     - 198
     - 166
   * - glitch
     - 14.5 ns, 10 ps maximum step
     - 38
     - 39
   * - latch
     - 11.5 ns
     - 28
     - 21
   * - timing
     - two runs of 19.5 ns
     - 80
     - 72
   * - weights
     - model block runs (20 operating points, two AC runs, 11.5 ns whole circuit), model in Icarus
     - 29
     -
   * - model
     - the block runs above, the model's tone, and 136 periods at 1 GS/s on the transistors
     - 251
     - 241
   * - logic
     - the front end and the model in Icarus, no corners
     - 12
     -
   * - flow
     - the front end through the stock OpenROAD flow, no corners
     - 57
     -

The model benches' times were taken with ``/usr/bin/time -v`` around ``signoff sim``, the
logic and flow times from single runs of their commands. Only the model bench was timed at
ss_hot, outside CI.

The extracted array roughly doubled every run against the schematic array (the ramp took 192 s at
tt before). The longest run of spectrum length is the ramp at 378 s at tt, against the 8-minute
budget. A whole ``signoff run signoff/piadac.toml`` of commit 48f23f3 (every bench at the four
corners, the static bench's 30 mismatch samples at tt, and the two faults) took 24 minutes on eight
cores, with the runs above sharing the machine. The whole ``.ci/run`` on a clean clone of commit b740be5 with an empty HOME (tests, the layout, both
configurations and the three faults) took 16 minutes 54 s on eight cores and 122 CPU-minutes, with
nothing else running. With the model, logic and flow benches and the fourth fault, ``.ci/run`` on a clean clone of commit
d726942 with an empty HOME took 20 minutes 2 s on eight cores and 138 CPU-minutes, with nothing
else running. The first circuits took 12 minutes 10 s of one core
for the bin-61 tone at ss_hot at ``reltol=1e-4`` (``doc/notes/run_time.rst``).

Halved step
-----------

Each bench ran once more at tt with every maximum step halved (10 ps, and 5 ps for the glitch and
the 2 GS/s tone), by ``python3 python/variants.py halved``. No figure moves by more than the plan's
0.5 dB or 0.05 LSB.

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
