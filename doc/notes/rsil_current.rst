Full-scale current: the load current is an inner vector
=======================================================

Failure
-------

The static bench read the full-scale current as the current of the two rsil loads. A named
``.save`` of that current failed, and the run stopped.

Cause
-----

rsil is a subcircuit around a compiled model, and its branch current is an inner vector of that
model (``n.xdut.xloadp.nr1#flow(b_re1)``), which a named ``.save`` does not reach.

Fix
---

The static bench saves every vector (``.save all``) and writes only the ones the measurement needs
with ``let`` and ``write``. ngspice writes such copies of node voltages as ``v(name)``, so the raw
file reader accepts a vector by its name or as ``v(name)``, and fails if both are present.
