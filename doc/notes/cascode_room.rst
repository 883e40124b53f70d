Array: cascode room at ss_hot on the drawn array
================================================

Failure
-------

With the drawn array extracted into every bench and the latch resized to its switch lines, the
settle row read 0.515 LSB at ss_hot against 0.5 LSB (``signoff run`` of commit c6002e5). The worst
code was 48 on the rising ramp, the 47-to-48 step where T1 and T5 turn on and T4, B2, B1 and B0
turn off. Its error at mid-sample was -0.51 LSB, against -0.16 to -0.23 LSB at the neighbouring
codes, and the output first moved toward the new level and then back before it settled. The
higher codes were all slower than the lower ones at ss_hot, and none of it showed at tt.

Cause
-----

At the highest codes OUTP sits near 0.55 V at ss_hot, so the switches that steer into it work
near triode and their common source node follows the output. The cascode under them then has
little room above the source device's drain, and a unit switching toward OUTP moves the cascode's
source node, whose capacitance (the 8 by 2 um source device's drain) recovers slowly. With the
extracted output trees (116 fF of wire on each output) the output's own settling had less time to
spare, and the latch's delay to the switch crossing had grown from 240 to 268 ps at ss_hot.

Six variants of the latch drivers and the latch's local clock inverter, each run as the ramp at
ss_hot in a scratch copy of the benches (not kept), read 0.51 to 0.69 LSB, so the drivers were not
the cause. The diode widths below were tried the same way.

Fix
---

The VBC diode of the bias is 2 um wide instead of 1.5 um, which lowers VBC by about 65 mV (from
0.745 V to 0.680 V at tt and from 0.814 V to 0.748 V at ss_hot, operating point of the bias block
alone) and gives the cascode that much more room. The ramp then reads 0.410 LSB at ss_hot in ``signoff run`` of commit 48f23f3. A 3 um
diode gave 0.38 LSB, but it moved the full-scale current to 1.969 mA at ss_cold and 2.044 mA at
ff_hot, outside the 1.5 percent systematic budget, while 2 um gives 1.989 and 2.026 mA. A 1 um
diode, the other way, gave 0.64 LSB.

The lower VBC costs room elsewhere: at ss and 85 C with VDDA at 1.08 V and VDDD at 1.32 V, a
crossing run outside CI, the ramp reads 0.551 LSB (``doc/notes/crossings.rst``).
