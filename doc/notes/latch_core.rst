Latch core: unequal edges and a slow flip
=========================================

Failure
-------

The first latch was a ratioed core. An NMOS pass pair on CK let the decoder's output stages pull
one side of a PMOS keeper pair down, and a skewed buffer chain followed. The true input came from an
inverter and the complement from the NAND or NOR gate itself, so the two sides flipped at different
times. In the bin-61 tone the output moved towards OUTP 22 ps sooner than back towards OUTN, an
even-order error that gave 38.1 dBc at tt and 33.7 dBc at ss_hot. CK to the switch-pair crossing
took 283 ps at tt and 450 ps at ss_hot, so a one-LSB step had not settled at mid-sample at ss_hot.

A second core, tried before the present one, kept the input drivers out of the flip with clocked NMOS
stacks (CK in series with D or DB) and a cross-coupled keeper. The falling side was fast, but the
rising side waited for the keeper's PMOS, about 50 to 100 ps later, and three buffer stages followed
it. CK to crossing was 238 ps in a one-cell testbench and 286 ps in the whole circuit at tt.

Cause
-----

The first core's flip was powered by whatever drove D and DB. The second core had active pull-down
only, and the crossing of the switch pair follows the later of the two sides.

Fix
---

Each side of the core is now a clocked inverter: an NMOS stack (CK and D) and a PMOS stack (the
local complement of CK and D), with a weak keeper that only holds the state while CK is low. D and DB
reach gates only and are settled while the latch holds, so a cell turning on and one turning off
flip the same mirrored circuit from the same CK edge. The NMOS stack is about twice the PMOS stack,
so the falling side leads and, through a single inverting driver, the rising switch gate leads the
falling one and the pair crosses near 1.1 V. The driver scales with its cell's switch load, and
gate-only fill devices give every core the same load.

In the whole circuit at tt (``signoff sim signoff/piadac.toml latch --corner tt``) CK to crossing
is 155 ps, a cell turning on and one turning off cross within 0.6 ps of each other, and the midscale
groups within 0.6 ps. The bin-61 tone reads 43.0 dBc at tt, against 43.2 dBc for an ideal 6-bit
zero-order hold.

The core keeps this structure as the de-glitch latch behind each cell's master latch. Its PMOS
stacks now take CKB from the clock tree, so no local clock inverter is left
(``doc/notes/master_latch.rst``).
