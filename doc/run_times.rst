Run times
=========

Every bench runs ngspice on one thread (``num_threads=1``) with Gear integration at
``reltol=1e-3`` and a maximum step of 20 ps (10 ps at 2 GS/s). The table gives the CPU time of one
run of each bench, taken with ``/usr/bin/time`` around ``signoff sim signoff/piadac.toml BENCH
--corner CORNER --samples 0`` (user plus system seconds, simulation and post-processing), seven
runs sharing the machine's eight cores. The figures are schematic figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - tt (s)
     - ss_hot (s)
   * - static
     - 64 codes of 1.5 ns, CLK low
     - 54
     - 58
   * - ramp
     - 64 static levels of 1.5 ns, then 132 periods at 1 GS/s
     - 192
     - 175
   * - spectrum
     - 136 periods at 1 GS/s
     - 136
     - 122
   * - spectrum_2g
     - 136 periods at 2 GS/s
     - 103
     - 100
   * - glitch
     - 14.5 ns, 10 ps maximum step
     - 19
     - 21
   * - latch
     - 11.5 ns
     - 14
     - 13
   * - timing
     - two runs of 19.5 ns
     - 41
     - 39

The longest run of spectrum length is the ramp at 192 s, against the 8-minute budget. A whole
``signoff run signoff/piadac.toml`` (every bench at the four corners and the static bench's 30
mismatch samples at tt) took 8 minutes 42 s on eight cores and 66.7 CPU-minutes. The first
circuits took 12 minutes 10 s of one core for the bin-61 tone at ss_hot at ``reltol=1e-4``
(``doc/notes/run_time.rst``).

The halved-step run of each bench is not done yet and stands in ``signoff/pending`` (halved_step).
