Cell: a master latch fast enough for the window
===============================================

Failure
-------

The master latch ahead of each de-glitch latch has half a period, less the decoder's path, to take
a code. The first master was a pair of clocked inverters with a local inverter for the complement,
driving the de-glitch latch's data gates through its own cross-coupled outputs. At 2 GS/s and ss,
-20 C, with the code launched 150 ps after the rising edge of CLK, the falling output stalled at
0.69 V and the rising one had not started when CK rose, so the cell never switched. Wider stacks
(2.5 and 5 um) moved the settled output by 23 ps only. A single transmission gate into a
cross-coupled pair (the complement made by the pair itself) was fast, but a code that reached the
gate 74 ps before CK rose at tt was lost: the return inverter pulled the stored node back before
the other side had flipped.

Cause
-----

Every stage in the master comes off the data window. The clocked stacks and the output inverters
each cost about 40 ps at tt and 60 ps at ss, -20 C, and the decoder's own path leaves the master
less than 150 ps at the 1 GS/s setup limit. A one-sided write relies on the pair regenerating
after the gate closes, which a code late in the window does not leave time for.

Fix
---

The master is two transmission gates, transparent while CK is low, one from the cell's input and
one from a local inverter, straight into the de-glitch latch's data gates (M and MB), with a weak
cross-coupled keeper that holds both nodes while CK is high. Both data gates of the de-glitch
latch are written from equal gates, and they are settled while that latch holds, so its flip does
not depend on how they were driven. The de-glitch latch is the clocked-inverter core of
``doc/notes/latch_core.rst``, clocked from CK and CKB as distributed. Its clocked devices shrank to
3 and 6 um and its data devices to 1.5 and 3 um, which cuts the clock load. CK to the switch-pair
crossing is 158 ps at tt and 250 ps at ss_hot in the latch bench. A code that reaches the master
at the setup limit is still taken at its own edge, but it crosses later, up to 351 ps after CK
rises at ss_cold (timing bench).
