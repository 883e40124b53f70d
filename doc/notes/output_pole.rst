Output time constant above its budget
=====================================

The plan gave each output 200 ohm with 200 fF of load and at most 100 fF of wiring and drains, a
time constant of 60 ps. The model's block runs measure it on the extracted array with an AC run of
each output at code 32 (``python/model_params.py``), and find it well above that. The figures below
are from the weights bench of ``signoff run signoff/piadac.toml`` on commit 7f1d555.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (ohm)
     - Time constant, OUTP and OUTN (ps)
     - Capacitance (fF)
   * - tt
     - 199.9
     - 86.5, 87.3
     - 433
   * - ss_cold
     - 194.3
     - 87.8, 88.6
     - 452
   * - ss_hot
     - 268.4
     - 125.6, 126.4
     - 468
   * - ff_hot
     - 203.8
     - 84.5, 85.3
     - 415

Cause
-----

The budget left too little for the drawn output tree. At tt the 433 fF is made of the 200 fF MIM
load of the testbench (about 205 fF with its fringe), the top level's 10 fF wire estimate, 115.8 fF
of extracted OUTP wiring in the balanced H-tree, and about 100 fF of switch drains and load
resistor. The H-tree alone is above the 100 fF allowed for wiring and drains together.

Effect and status
-----------------

Every row that the pole bears on is met at every corner: the ramp's settling error is 0.41 LSB at
ss_hot, the corner of the highest load resistance, against 0.5 LSB, and SFDR is at least 42.8 dBc.
The settling margin at ss_hot is the thinnest of the design. The model takes the measured time
constants, not the budget, so its agreement with the transistors is not affected.

A narrower or shorter output tree would bring the time constant down. Its width was chosen for the
2 mA at the tree's root, so that change needs the current-density rules checked again. It is not
made in this release.
