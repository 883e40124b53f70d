Benches: the cells' start and the bias
======================================

Failure
-------

With the master latches in place the bin-61 tone read 25.4 dBc at tt and 25.8 dBc at ss, -20 C,
with the largest spur at bin 62, next to the tone. The differential output swung to 0.54 V at full
scale against 0.40 V in the static staircase, and VBN and VBC stood 60 and 130 mV above their
static values after 1 ns and were still 30 and 110 mV above them at 16 ns.

Cause
-----

CLK is low at the operating point, so CK is high and every master latch holds. A symmetric latch
that holds has a solution half-way, and the operating point found it: both switch gates of every
unit were low, the common-source nodes sat near VSS, and the sources were in triode. When the
first codes arrived, the common-source nodes rose and kicked VBN and VBC through the gate
capacitance of 63 source devices and cascodes. The bias takes tens of nanoseconds to recover,
so the full scale fell through the measured record and modulated the tone.

Fix
---

The bench harness gives every cell's master and de-glitch latch an initial condition at code 0,
which ngspice holds during the operating point and releases at the start of the transient, so every
unit starts with one switch on. VBN and VBC are then at their static values from the first
nanosecond (0.43 and 0.68 V at tt), and the tone reads its full scale from the start. The tens of
nanoseconds of recovery in the cause hold for a bias that starts at its operating point. A power-up
from zero supplies takes longer: IREF alone charges the bias decoupling and the unit gates on VBN,
and while VBC is low the reference cascodes are off, so VBN and VBC overshoot before they settle.
The project's benches all start from the operating point, so no power-up time is given.
