Decoder: slow complement edges and a wide spread
================================================

Failure
-------

The first four-stage decoder took each complement output from the NAND or NOR gate through an
always-on transmission gate of 0.6 um. In the whole-circuit timing bench at tt the complement pins
took 150 to 230 ps from 10 to 90 percent, the data paths spanned 141 to 211 ps (a spread of 71 ps),
and with the clock insertion at 139 ps the margins were -35 ps of hold (code launched at the rising
edge of CLK) and -137 ps of setup (code launched 400 ps after it).

Cause
-----

The transmission gate carried the whole latch input and line on the gate's own output, so the
complement edge was an RC edge. The rest of the spread comes from the static gates themselves. When
D5 and D4 switch together, two parallel devices of a NAND or NOR drive the output, and that path
is 15 to 25 ps faster than the single-input case. The input further from the output is 10 to 15 ps
slower than the other.

Fix, first cut
--------------

The complement is now built on complement lines: a second input inverter on every D pin, an
always-on transmission gate in place of the buffer, and the dual gate (NOR for NAND) with its own
output inverter. Every latch pin is driven by an equal inverter, and every path is still four
stages. The clock tree driver was doubled, which brings the insertion to 125 ps. In
``signoff run signoff/piadac.toml`` the margins are then -1.3 ps of hold and +21.4 ps of setup at
tt, +16.9 ps and -14.8 ps at ss_cold, +8.7 ps and -14.1 ps at ss_hot, and -11.2 ps and +36.0 ps at
ff_hot, with a spread of 53.4 ps at tt.

Second fix: split stacks and a skewed clock
-------------------------------------------

Every NAND and NOR stack is now split into two halves with the inputs in opposite order, so both
inputs of a gate see the same stack position, and a gate with one input tied high times like a live
one. The lines and gates were resized together in a scratch deck of the decoder alone (loaded by the
ten latches, every transition of D5 and D4 with D3 to D0 toggling), searching one size at a time
for the least spread at tt. That deck was not kept; the figures below are from the timing bench. The gates were made wider and the lines stronger, so that the gate
stage, where the two-input effects live, is a smaller part of each path. The spread in the timing
bench fell from 53.4 ps to 32.6 ps at tt. The remaining spread is the two-input case itself: a
series stack whose two inputs rise together is 15 to 18 ps slower than a single input, and a
parallel pair whose inputs switch together is 12 to 25 ps faster. It grows at the slow corners,
to 61 ps at ss_hot and 74 ps at ss_cold, and the fast paths gain most at ff_hot.

With the old balanced clock chain the margins were then 5.2 ps of hold at tt and -6.7 ps at
ff_hot, and -1.6 ps and -9.3 ps of setup at ss_hot and ss_cold. A balanced inverter chain scales
with the corner like the slow decoder paths, and the fast paths are relatively faster at ff_hot,
so no single insertion delay serves both margins. The latches close on CK falling and open on CK
rising, and these edges pass different devices of the chain. The clock chain is now skewed toward
the closing edge (strong NMOS in the input stage and the driver, strong PMOS in the middle
stage): the latches close 109 ps after CLK rises at tt (81 ps at ff_hot) and open about 173 ps
after it falls. In ``signoff sim`` of the timing bench the hold margin is 23.2, 8.7, 30.8 and
29.7 ps and the setup margin at the 400 ps limit is 58.2, 56.8, 41.6 and 34.9 ps at tt, ff_hot,
ss_hot and ss_cold, so the setup limit of 400 ps stands. CK to the switch crossing moved by under
9 ps (256.4 ps at ss_cold, against the 300 ps budget).

A stronger skew gave up to 13 ps of hold at ff_hot, but it slows the rising CK edge so much that CK
peaks at 0.67 V of 1.08 V at 2 GS/s, against 0.78 V with the chosen skew and 0.89 V with the
balanced chain (a scratch deck of the clock chain and the ten latches, ss transistors at 85 C and
1.08 V), so the chosen skew is the milder one.

On the drawn array
------------------

The latch was later resized to the drawn switch lines (``doc/notes/switch_lines.rst``), which
loads the latch pins and the clock tree more. In ``signoff run`` of commit 48f23f3 the spread is
34.7 ps at tt, the hold margin is 20.7, 27.0, 28.9 and 7.0 ps and the setup margin at 400 ps is
57.6, 40.6, 44.3 and 50.6 ps at tt, ss_cold, ss_hot and ff_hot.

Attempts on the spread
----------------------

The decoder spread budget of 15 ps at tt is still missed. Each attempt was run in the whole-circuit
timing bench at tt:

1. Four-stage paths with the complement taken through an always-on transmission gate of 0.6 um
   after the gate: 71 ps.
2. Complement lines with their own input inverter and pass gate, the dual gate, and an equal
   output inverter on every latch pin: 53.4 ps.
3. Split stacks with swapped inputs, and the sizes searched as above: 32.6 ps.
4. The true-only decoder behind the master latches (a small input inverter, a buffer, one split
   nand or nor a cell and an output inverter), with the gates sized for equal rising and falling
   paths: 35.7 ps at tt, with paths of 174 to 210 ps. Before the resizing the falling outputs
   were 27 ps slower than the rising ones; the rest is the two-input case.

A series device that limits the parallel branches, tried in the scratch deck, gave 45 to 64 ps,
since the stacks it adds have two-input effects of their own. A blocking device on the second
parallel branch had given 100 ps before.

The master latches took the spread out of the cells' switching: every cell switches on CK
rising, whatever the path of its code, and the spread only narrows the window that the clock's
insertion must hit (``doc/notes/clock_insertion.rst``). The row carries its four records as
out of reach and stays printed as unmet.
