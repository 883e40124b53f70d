Array: switch lines of the drawn array
======================================

Failure
-------

The first drawn array passed DRC and LVS, but with its extracted netlist in the whole-circuit latch
bench the cells no longer switched together. At tt the cell skew was 43 ps against 5 ps, a cell
turning on and one turning off crossed 15 ps apart against 2 ps, and CK to the switch crossing took
347 ps at ss_hot against 300 ps. The static staircase at ss_hot also failed, since code 16 still
moved by 0.04 LSB at the end of its hold. The schematic had carried 10 fF of estimated wire on each
8-unit switch line, and 45 fF on each output.

Cause
-----

The extraction gave 77 to 106 fF on the switch lines of the 8-unit cells, most of it coupling
between lines of different cells: the twenty metal2 spines ran side by side for about 100 um
(SW1 to SW2 alone was 47 fF), and tracks of different cells lay next to each other in the rows.
Cells that switch on the same edge in opposite directions see such coupling twice, and every cell
saw a different amount. Switch tracks next to the VBN and VBC straps kicked the bias, which takes
nanoseconds to recover through the reference branch and its decoupling.

Fix
---

The layout keeps both units of an 8-unit cell in each quadrant in one row, so most rows carry the
lines of two cells. A cell's SW and SWB tracks run side by side between VSS shields, the spines
have a VSS shield between every pair, and every 8-unit line is drawn to the same length. VSS lines
separate the switch tracks from VBN and VBC. The extraction now gives 40.7 to 41.1 fF on every
8-unit line (17 fF of it to the cell's own complement), 57.5, 44.6 and 25.4 fF on the lines of the
4-, 2- and 1-unit cells, whose units lie far from the spines, at most 0.2 fF between lines of
different cells, and 115.8 and 112.8 fF on OUTP and OUTN.

These loads are still four times the estimate, so the latch was resized to them: the core's PMOS
stacks doubled and its NMOS stacks and local clock inverter grew by half, the drivers grew from
n3/p9 um to n5/p10 um (pull-up twice the pull-down instead of three times, which speeds the falling
switch gate that sets the crossing), and the binary drivers were trimmed in the latch bench at tt
to 6.15, 4.7 and 2.7 um, the 4-unit driver now being the largest. In ``signoff run`` of commit
48f23f3 CK to the crossing is 161.0, 284.8, 268.2 and 105.6 ps at tt, ss_cold, ss_hot and ff_hot,
and the cell skew is at most 2.07 ps. The larger drivers raise the power at tt from 5.26 mW to
7.24 mW, within the 8 mW row. A driver of two inverters was slower (205 ps at tt), since its first stage adds
more than it takes from the core, and a core scaled up as a whole loaded the clock tree and the
decoder for little gain.
