Crossings of the supply and temperature ranges
==============================================

The four corners of CI do not hold every combination that the specification's ranges allow. The
other crossings were run once outside CI with ``python3 python/variants.py crossings -j 5``, which
runs each block's shortest bench (static for the array and bias, latch for the latches and
drivers, timing for the decoder and clock) at four more corners, the ramp with codes launched at
the rising edge of CLK, and the tone with codes launched at the setup limit. Each run has its own
copy of the benches, circuits and configuration under ``build/variants``.

The runs used the circuits of commit 912a25f (split decoder stacks, skewed clock chain) with the
schematic array and its estimated wire loads, the dummy ring already in the schematic.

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
     - 2.012
     - 2.022
     - 1.996
     - 1.995
   * - INL, nominal (LSB)
     - 0.003
     - 0.020
     - 0.100
     - 0.005
   * - DNL, nominal (LSB)
     - 0.001
     - 0.004
     - 0.029
     - 0.001
   * - CK to switch crossing (300 ps)
     - 93.0
     - 141.9
     - 146.3
     - 256.1
   * - on against off crossing (2 ps)
     - 0.12
     - 0.28
     - 0.88
     - 0.55
   * - cell skew (5 ps)
     - 1.56
     - 2.72
     - 2.42
     - 2.43
   * - midscale group skew (2 ps)
     - 0.20
     - 0.41
     - 0.17
     - 0.77
   * - hold margin, launch at the rising edge (0 ps)
     - 12.7
     - 18.0
     - 19.2
     - 29.7
   * - setup margin, launch at 400 ps (0 ps)
     - 64.2
     - 47.7
     - 54.4
     - 34.9
   * - decoder spread (15 ps at tt)
     - 28.1
     - 42.0
     - 39.0
     - 74.0

Every block works at every crossing, and every row holds but the decoder spread, whose budget is
set at tt and which is open at tt as well (``doc/notes/decoder_timing.rst``). The highest INL is at
ss_hot with VDDD high and VDDA low: the switch gates at 1.32 V lift the common source node of each
unit, which leaves the cascode less headroom at the lowest output voltage, and the error grows
toward full scale. At 0.10 LSB nominal it leaves ample room under the 0.5 LSB rows.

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
     - settle error 0.430 LSB
     - 0.5 LSB
   * - ramp, codes launched at the rising edge of CLK
     - ff_hot
     - settle error 0.053 LSB
     - 0.5 LSB
   * - tone at bin 61, codes launched 400 ps after the rising edge
     - ss_hot
     - SFDR 42.89 dBc
     - 36 dBc

With the launch at the rising edge the ramp stays within the settle row at both corners, so no
code passes a closed latch early, and the tone launched at the setup limit keeps 6.9 dB over the
sfdr row at the headroom corner.
