Clock: one insertion for both rates
===================================

Failure
-------

The insertion t_ins places the master latches' capture edge, CK rising, at CLK falling plus
t_ins. The code launched at the 1 GS/s setup limit (550 ps) must reach the master in time, which
asks for a long insertion at the fast corner, and the next code launched at the 2 GS/s hold limit
(50 ps) must not reach it before it closes, which asks for a short one at the slow corners. With
363 ps at tt the timing bench read -18.6 ps of 2 GS/s hold at ss_hot and -5.3 ps at ss_cold. With
336 ps the cells missed codes launched at the 1 GS/s setup limit at tt and ff_hot. At 2 GS/s the
insertion at ss, -20 C was also 10 to 40 ps shorter than at 1 GS/s, since the stage that fed the
phase split had edges longer than a half period.

Cause
-----

The clock is built from the decoder's kind of gates, so the insertion scales with the corner as
the decoder does: 0.73 times its tt value at ff_hot and 1.53 times at ss_hot. The two limits are
fixed times, and at each corner the insertion must lie between the longest decoder path plus the
master's setup and 50 ps, and the shortest path plus 300 ps less the master's hold. That window
is narrowest at the slow corners, where the decoder's spread (59 ps) and the master's setup both
grow.

Fix
---

Three things widened the window: decoder gates sized for equal rising and falling paths (the
falling outputs had been 27 ps slower at tt), a sharper edge at the cell input, and a master of
two transmission gates (``doc/notes/master_latch.rst``). The stage ahead of the phase split and
the transmission gate of the CKB path were widened, so every edge in the clock block is well
inside a half period at 2 GS/s and the insertion is the same at both rates within 10 ps. Two
inverters then set the insertion. The timing bench reads it as 352 ps at tt, 530 ps at ss_cold,
541 ps at ss_hot and 259 ps at ff_hot, and every margin is positive at every corner. The thinnest
are the 2 GS/s hold at ss_hot (6.6 ps) and the 1 GS/s setup at ff_hot (25.8 ps). A code launched at
the 1 GS/s setup limit is taken at its own edge, but its switch pair crosses up to 351 ps after
CK rises (at ss_cold), against about 250 ps for a code that arrives early.
