Decoder spread, attempt 2
=========================

Decoder: complement lines with their own input inverter on every D pin, an always-on transmission
gate in place of the buffer, and the dual gate (NOR for NAND) with its own output inverter, so
that every latch pin was driven by an equal inverter through four stages.

Run: the whole-circuit timing bench at tt in ``signoff run signoff/piadac.toml``.

Spread: 53.4 ps at tt, against 15 ps. When D5 and D4 switch together two parallel devices of a
NAND or NOR drive the output, which is 15 to 25 ps faster than the single-input case, and the
input further from the output is 10 to 15 ps slower than the other.
