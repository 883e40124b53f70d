Run time: the spectrum at 13 minutes
====================================

Failure
-------

With the first circuits the bin-61 tone took 12 minutes of one core at ss_hot, against 8 minutes
for a run of spectrum length, and the ramp (64 static levels and the 132-code ramp) took 13 minutes
at tt.

Cause
-----

Every bench ran with ``reltol=1e-4``, set to get the PSP models through 'timestep too small' with a
2 ps step. At a 20 ps maximum step the tolerance, not the step, set the number of points.

Fix
---

The benches run Gear integration at ``reltol=1e-3``. At tt the tone then takes 2 minutes 39 s
instead of 6 minutes 48 s, and its SFDR moves from 43.036 to 43.056 dBc and its power from 4.821 to
4.832 mW. The first-cut latch also has fewer devices (one wide device in place of seven repeated
fingers), and the decoder's dummy load gates are gate-only devices.
