Static transfer: DC sweep, then a slow output
=============================================

Failure
-------

A DC sweep of the whole circuit failed gmin and source stepping at every code and fell back to a
transient operating point; one sample at tt ran 22 minutes without finishing. The transient
staircase that replaced it (1 ns a code, CLK held low so that every latch is transparent) then
failed its own settling check: with the first array, code 32 still moved by 0.23 LSB over the last
quarter of its hold.

Cause
-----

The gmin failure is the whole circuit's, with hundreds of PSP devices and cross-coupled latches.
The slow staircase came from the output time constant, about 100 ps instead of 60 ps. Each output
carried 64 switch drains of 4 um (about 3.3 fF each with overlap), 210 fF on top of the 200 fF load.

Fix
---

The static bench is a transient staircase, and the static levels are read at the end of each hold.
The switches are 2 um wide, which halves their drain load and brings the output time constant to
72 ps at tt and 111 ps at ss_hot (glitch bench, ``tau_ps``). A switch pair of 2 um still leaves the
cascode its headroom at the lowest output of ss_hot.

At ss_hot a code only reaches the switches about 450 ps after its launch (decoder and transparent
latch), so with 1.25 ns holds code 48 still moved by 0.11 LSB over the last quarter of its hold. The
holds are 1.5 ns in the static bench and in the static part of the ramp bench, which leaves about
seven time constants of ss_hot before each level is read.
