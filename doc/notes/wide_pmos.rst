Clock drivers: wide single-finger PMOS
======================================

Failure
-------

The first cut of the balanced clock block drove CK and CKB from single-finger PMOS devices of 56 to
88 um. At 2 GS/s and ss, -20 C, CKB rose to only 0.43 V of 1.08 V, and at 1 GS/s its rising edge
took 178 ps from 10 to 90 percent. Widening the PMOS further bought almost nothing.

Cause
-----

The kit's sg13_lv_pmos model loses drive per micron once a single finger is wider than about 16 um.
An operating point at ss, -20 C with VGS = VDS/2 = 1.08 V gives 100 uA/um at w = 4 to 12 um,
94 uA/um at 16 um, 75 uA/um at 20 um, 42 uA/um at 32 um and 20 uA/um at 88 um. The same 88 um
device drawn as ng = 11 fingers gives 100 uA/um. The NMOS model shows no such loss (260 to 320 uA/um
from 8 to 88 um).

Fix
---

Every PMOS wider than 12 um is given fingers of at most 9 um (ng), with its junction areas and
perimeters for shared diffusions, since the kit does not adjust given areas for ng. The clock
drivers are now 32 and 36 um of PMOS in four fingers against 12 and 13 um of NMOS, and CK and CKB
cross within a few picoseconds of each other at every corner. The older decoder's 29.4 um PMOS and
the earlier clock chain's 24 and 32 um PMOS were single fingers too, which is one reason the first
clock chains needed their skews.
