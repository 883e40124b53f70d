Decoder spread, attempt 3
=========================

Decoder: every NAND and NOR stack split into two halves with the inputs in opposite order, so both
inputs of a gate see the same stack position, and the lines and gates resized one size at a time
for the least spread at tt.

Run: the whole-circuit timing bench at tt, on the schematic array and then on the drawn array of
commit 48f23f3 in ``signoff run signoff/piadac.toml``.

Spread: 32.6 ps at tt on the schematic array and 34.7 ps on the drawn array, against 15 ps. A series
stack whose two inputs rise together stayed 15 to 18 ps slower than a single input, and a parallel
pair whose inputs switch together 12 to 25 ps faster.
