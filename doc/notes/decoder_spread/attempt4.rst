Decoder spread, attempt 4
=========================

Decoder: true outputs only, behind the master latches of the second revision: a small input
inverter on each D pin (at most 10 fF), a buffer, one split NAND or NOR a cell and an output
inverter, with the NAND and NOR pull-ups and the NOR pull-downs widened until rising and falling
paths matched.

Run: the timing bench at tt in ``signoff run signoff/piadac.toml`` of the .ci/run on a clean clone
of commit 9d06dac.

Spread: 35.7 ps at tt (paths of 174 to 210 ps), against 15 ps. Before the resizing the falling
outputs were 27 ps slower than the rising ones; what is left is the two-input case of the NAND and
NOR gates. The spread no longer reaches the cells' switching, since every cell switches at CK
rising, and every hold and setup margin is met at both rates at every corner.
