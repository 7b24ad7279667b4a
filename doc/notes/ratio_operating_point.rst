Ratio bench: operating point with the mirror off
================================================

Failure
-------

With the gate-load dummies of the array reduced to single switch devices (see the note on the PA gate drive), the
ratio bench stopped at its first time step at tt with no mismatch: "Timestep too small; initial timepoint". The
operating point had been found with the bias mirror off and IREF far above the supply (the rppd of the bias
warned of a voltage beyond its range), as the bench switched on the supply and the 100 uA reference at time 0
behind a 1 Mohm source.

Cause
-----

A bench fault, not a circuit one: two operating points exist with the ideal current source on at time 0, and
the solver's path to one or the other changed with the matrix.

Fix
---

The bench ramps the supply and IREF from 0 V in 100 ns, as the pulser bench does, so the operating point is
the all-zero one and the mirror starts up in the transient. The first gate step is still at 2 us.
