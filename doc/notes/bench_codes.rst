Timing bench: a code the deck did not apply
===========================================

Failure
-------

The timing bench's code pattern was one ternary expression nested twenty deep. Read back from the
code pins, the run applied 32 where the pattern holds 31 (the sixteenth period), so the 32-to-31
step was never exercised, and its margins were printed without it. Nothing failed, because the
post-processing did not compare the pin moves with the pattern.

Cause
-----

ngspice evaluates such deeply nested ternaries wrongly. A twenty-entry test deck gives 32 for the
sixteenth entry with the nested form, and the right value with a flat sum.

Fix
---

The latch and timing benches write their patterns as a flat sum with one term a period
(``31*(abs(n - 15) < 0.5) + ...``). The timing post-processing now takes the pattern
(``--codes``) and fails when a latch pin moves a different number of times than the decoder map
asks for. The latch post-processing already compared every switch pair with the map.
