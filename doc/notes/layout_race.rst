Two drawings of the array at once
=================================

The CI run of commit 828c89f failed both faults built on the seven-unit patch. signoff builds each
fault in its own copy and runs them together. The two entries of that patch ran ``make layout`` at
the same moment, and one drawing stopped on import of the PDK's PCell library with "module
sg13g2_pycell_lib.ihp.via_stack_code has no attribute via_stack".

Cause
-----

On import the PCell library preprocesses some of its modules into files with fixed names in the
temporary folder (``via_stack_code_pre.py`` and others), loads them and deletes them. Two drawings
at once read and delete each other's files. Three pairs of drawings of the old script run together
gave one such failure.

Fix
---

``layout/array.py`` points Python's temporary folder at a folder of its own before it imports the
library, and removes that folder when it ends. Five pairs of drawings run together then all passed,
with the same GDS in every copy.
