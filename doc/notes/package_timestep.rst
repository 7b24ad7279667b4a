Time steps at the drain pads
============================

Runs of pa_array with bias and package and ideal 125 ps gate pulses stopped with 'Timestep too small' at OUTP,
in some corners and for some edge times only. The runs below vary the corner (tt, ss_hot, ss_cold, ff_cold and
tt at 1.08 V) and the gate edge (40 to 60 ps) with the project's options, method=gear and reltol=1e-4.

Failure
-------

Windings coupled at k = 0.996 failed at tt with 1.08 V, and at k = 0.992 the run at ss_cold failed. An ideal
transformer of controlled sources in place of the coupled windings failed in 3 of 12 runs. With k = 0.99 and the
final cells, 1 run in 12 still failed (ss_cold, 45 ps edges). Tight coupling is not the whole cause.

Fix
---

The balun is coupled at k = 0.99, and the runs add chgtol=1e-15 to the options. That tightens the charge
tolerance tenfold and let all 28 runs finish. Loosening abstol or vntol, or adding rshunt=1e9, also lets them
finish, but each of these gives up some accuracy. Add chgtol=1e-15 to any bench that holds the package and the
array.
