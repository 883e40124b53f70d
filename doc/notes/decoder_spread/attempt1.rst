Decoder spread, attempt 1
=========================

Decoder: four-stage true paths, with each complement taken from the NAND or NOR gate through an
always-on transmission gate of 0.6 um, behind the single de-glitch latch of the first plan.

Run: the whole-circuit timing bench at tt (``benches/timing.sp``), the first circuits.

Spread: 71 ps at tt (paths of 141 to 211 ps), against 15 ps. The complement pins took 150 to 230 ps
from 10 to 90 percent, because the transmission gate carried the whole latch input and line.
