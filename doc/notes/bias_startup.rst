Bias: a zero-current state in the cascode bias branch
=====================================================

Failure
-------

One of the 30 mismatch samples of the static bench at tt (sample 19 of the first full run) had a
dead array: the differential output stayed near 0 V at every code, and the bench failed. Its log
shows that gmin stepping failed, so the operating point came from a transient.

Cause
-----

The cascode bias branch copied the unit current through a source device and a cascode whose gate
was VBC itself, into a PMOS mirror that feeds the VBC diode. With VBC at 0 V that cascode is off, no
current reaches the mirror, and VBC stays at 0 V; the reference cascodes are then off too, and the
reference current only charges VBN. The failed operating point found this state.

Fix
---

The copy device of the cascode bias branch drives the PMOS mirror directly, with no cascode. VBN
is set by the reference current alone, the branch current follows VBN, and VBC follows the branch,
so the circuit has no second state. The copy runs at a higher drain voltage than the array's
sources, which raises VBC by a few millivolts and does not touch the unit current. The static
bench also fails when the array carries less than 0.2 mA at code 63, so a bias that has not
started is reported as such.
