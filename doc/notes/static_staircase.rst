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

With the master latches
-----------------------

A master and a de-glitch latch in series pass nothing with CLK stopped, so the staircase now runs
with the clock at 1 GS/s. Each code is launched 150 ps after a rising edge of CLK and is taken by
the next rising edge of CK at the cells. The post finds that edge for every code from the switch
pairs' crossings in the same run, so the latency is measured, never assumed (727 ps at tt, 916 ps
at ss_hot). Each level is read an eighth of a period before the edge that captures the next code,
because the clock block kicks the output by 0.01 to 0.05 LSB from 50 to 100 ps before the CK edge
at the cells, and hold_motion_lsb is the span of the output over the eighth of a period before each
read.

One code a period settles to the hold-motion row at tt, ss_cold and ff_hot, but at ss_hot the
larger carries still moved by 0.052 LSB and INL read 0.080 against 0.053 LSB with two periods. The
staircase therefore holds each code two periods where VDDA is 1.08 V. At tt, two periods move INL by
0.0034 LSB and DNL by 0.0009 LSB against one, and a maximum step of 10 ps moves them by under
0.0001 LSB against 20 ps, so 20 ps stands.
