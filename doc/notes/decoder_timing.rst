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

Still open
----------

The spread budget of 15 ps at tt, the setup margin at ss_hot and the hold margin at ff_hot are not
met; they stand in ``signoff/pending``. Splitting each gate into two halves with the inputs swapped,
or an always-on series device in the parallel network, are the next things to try. A device that
blocks the second parallel branch equalised the double-input case but slowed every line and widened
the spread to 100 ps, so it was dropped.
