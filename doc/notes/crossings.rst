Crossings of the supply and temperature ranges
==============================================

The four corners of CI do not hold every combination that the specification's ranges allow. The
other crossings were run once outside CI with ``python3 python/variants.py crossings -j 5``, which
runs each block's shortest bench (static for the array and bias, latch for the latches and
drivers, timing for the decoder and clock) at four more corners, the ramp with codes launched at
the rising edge of CLK, and the tone with codes launched at the setup limit. Each run has its own
copy of the benches, circuits and configuration under ``build/variants``.

The runs used the circuits of commit 48f23f3 with the drawn array extracted, as in every bench of
CI.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDDA
     - VDDD
     - Temperature
     - rsil, MIM
   * - ff_cold_lowres
     - ff
     - 1.32 V
     - 1.32 V
     - -20 C
     - bcs (147 ohm loads)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_vddd_high
     - ss
     - 1.08 V
     - 1.32 V
     - 85 C
     - wcs
   * - ss_cold_vddd_low
     - ss
     - 1.32 V
     - 1.08 V
     - -20 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (own limit)
     - ff_cold_lowres
     - ff_hot_low
     - ss_hot_vddd_high
     - ss_cold_vddd_low
   * - full scale (1.9 to 2.1 mA)
     - 2.014
     - 2.016
     - 1.994
     - 1.993
   * - INL, nominal (LSB)
     - 0.006
     - 0.016
     - 0.123
     - 0.009
   * - DNL, nominal (LSB)
     - 0.004
     - 0.004
     - 0.030
     - 0.004
   * - motion at the end of a hold (0.02 LSB)
     - 0.0002
     - 0.0003
     - 0.0104
     - 0.0008
   * - CK to switch crossing (300 ps)
     - 102.6
     - 157.9
     - 163.0
     - 284.7
   * - on against off crossing (2 ps)
     - 0.03
     - 0.35
     - 0.54
     - 0.47
   * - cell skew (5 ps)
     - 0.30
     - 0.71
     - 0.48
     - 2.16
   * - midscale group skew (2 ps)
     - 0.01
     - 0.01
     - 0.11
     - 0.32
   * - hold margin, launch at the rising edge (0 ps)
     - 10.8
     - 14.8
     - 17.2
     - 27.0
   * - setup margin, launch at 400 ps (0 ps)
     - 59.7
     - 42.8
     - 50.9
     - 40.6
   * - decoder spread (15 ps at tt)
     - 29.7
     - 44.3
     - 41.0
     - 74.9

Every block works at every crossing, and every row holds but the decoder spread, whose budget is
set at tt and which is open at tt as well (``doc/notes/decoder_timing.rst``). The highest INL is at
ss_hot with VDDD high and VDDA low: the switch gates at 1.32 V lift the common source node of each
unit, which leaves the cascode less room at the lowest output voltage, and the error grows toward
full scale. At 0.12 LSB nominal it leaves ample room under the 0.5 LSB rows. Since the settling of
the ramp at ss_hot is set by the same room (``doc/notes/cascode_room.rst``), the ramp was run at
this crossing as well.

Ramp and tone at the edges of the data window
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Limit
   * - ramp, codes launched at the rising edge of CLK
     - ss_hot
     - settle error 0.413 LSB
     - 0.5 LSB
   * - ramp, codes launched at the rising edge of CLK
     - ff_hot
     - settle error 0.078 LSB
     - 0.5 LSB
   * - ramp, bench launch at 150 ps
     - ss_hot_vddd_high
     - settle error 0.551 LSB (missed)
     - 0.5 LSB
   * - tone at bin 61, codes launched 400 ps after the rising edge
     - ss_hot
     - SFDR 42.78 dBc
     - 36 dBc

With the launch at the rising edge the ramp stays within the settle row at both corners (0.410
and 0.081 LSB with the bench's 150 ps launch in CI), so no code passes a closed latch early, and
the tone launched at the setup limit keeps 6.8 dB over the sfdr row at the headroom corner.

Missed: the ramp at ss_hot with VDDD high
-----------------------------------------

With VDDA at 1.08 V and VDDD at 1.32 V at ss and 85 C the ramp reads 0.551 LSB, against the
0.5 LSB settle row. The worst code is 7 on the falling ramp, the 8-to-7 step where T4 turns off
and B2, B1 and B0 turn on while OUTN sits at its lowest. The VBC change that mended ss_hot
(``doc/notes/cascode_room.rst``) works the other way here: with the VBC diode at 2.5, 3 and 4 um
(scratch copies of the run with the diode edited, not kept) the same run reads 0.649, 0.707 and 0.744 LSB. With the switch gates at 1.32 V the cascodes have
room to spare, and a lower VBC pushes the source devices toward triode instead. A VBC that
tracks VDDD, or switch drivers whose high level does not follow VDDD, would serve both cases;
neither is built, and the case stands in ``signoff/pending`` (crossing_vddd_high_settle).

Master latches at the crossings
-------------------------------

With the master latches, the balanced clock and the true-only decoder the latch and timing benches
ran once more at the four crossings, with ``signoff sim`` of a copy of ``signoff/piadac.toml`` that
adds the crossings as corners (the tables of ``python/variants.py``). The static bench, the ramp and
the tone were not run again at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CK to crossing (ps)
     - Cell skew (ps)
     - CK high at 2 GS/s (percent)
     - Hold, 1 / 2 GS/s (ps)
     - Setup, 1 / 2 GS/s (ps)
   * - ff_cold_lowres
     - 107.9
     - 1.14
     - 49.5
     - not measured
     - missed at 1 GS/s
   * - ff_hot_low
     - 160.7
     - 2.01
     - 49.0 to 50.1
     - 281.9 / 92.5
     - 43.9 / 94.3
   * - ss_hot_vddd_high
     - 164.3
     - 1.60
     - 47.5 to 48.9
     - 278.3 / 86.3
     - 46.4 / 99.7
   * - ss_cold_vddd_low
     - 247.7
     - 1.61
     - 47.1 to 47.6
     - 207.3 / 22.2
     - 70.6 / 119.7

Missed: the 1 GS/s setup limit at ff, -20 C
-------------------------------------------

At ff, 1.32 V and -20 C a code launched at the 550 ps setup limit reaches the master latch of T7
only 41.6 ps (50 percent points) before CK rises, since the insertion is shortest there (241 ps),
and the cell toggles twice more than its codes ask. The clock's insertion sits between this limit
and the 2 GS/s hold limit at ss_hot, which has 6.6 ps to spare (``doc/notes/clock_insertion.rst``),
so a longer insertion would move the miss there. The case stands in ``signoff/pending``
(crossing_ff_cold_setup).
