CI time
=======

CI runs ``signoff run`` on both configurations on 8 cores, one ngspice run a core, and aims at 30 minutes. A
single run may take 30 minutes before signoff stops it, and a whole-circuit run shares the machine with the rest
of CI, so it must finish alone well inside that limit.

Failure
-------

A clean-clone CI of commit 50e88a0 failed: the pulser at ff_cold had not finished after 30 minutes while the rest
of CI shared the cores. The same run alone on an idle machine took 16.3 minutes (980 s, 39 139 time points).

Where the time goes
-------------------

The pulser spends three quarters of its time in the search, 22 LAUNCH cycles at reltol 1e-3, of which cal_sar
waits 16 for the bias to settle. Every cycle costs about the same (pulser at ff_cold, commit 50e88a0):

================================================  ===================
Part of the run                                   Time points
================================================  ===================
One search cycle, 5 ns after LAUNCH rises         about 650
One search cycle, after LAUNCH falls              about 820, over 10 ns
Emission, 2300 to 2525 ns at reltol 1e-4          9 300
================================================  ===================

After the rising edge the ten stages, the reference path and the detector switch within 2 ns. After the falling
edge the line came back to rest one stage at a time, about 1.1 ns a stage at ff_cold (note on the reset of the
delay line). Each stage edge costs about 50 time points at reltol 1e-3, whether the edges come close together or
apart, so the number of edges and not the length of the ring sets the cost.

Diagnostic runs of the first 330 ns at ff_cold (ngspice alone, not adopted) located the limit:

- 83% of the analysis time is device evaluation (the PSP model of each MOS), 10% is factorization, and 25% of the
  time points are rejected.
- The charge tolerance binds. With ngspice's default chgtol of 1e-14 the stretch took 903 accepted and 250
  rejected points against 1349 and 463, and 36% less time. The project keeps chgtol at 1e-15, which the note on
  time steps at the drain pads needs, so this is a measurement only.
- The ring of the drains against their bond wires (5.7 GHz) is not where the time goes at reltol 1e-3: a
  centre-tap resistance of 2 ohm instead of 0.05 ohm took off 8% of the points of a 1110 ns run, and the die's
  common ring decays tenfold within a nanosecond of an edge.
- Pad and ground-tie changes moved the points by -10 to +14% and were not pursued.

Fix
---

Two changes, neither of which touches a tolerance:

- The delay cell's reset pMOS is 4 um instead of 1.5 um, so the line is at rest 5.5 ns after LAUNCH falls at
  ff_cold instead of 11.2 ns (note on the reset of the delay line). A search cycle now takes about 1280 points.
- Every simulation runs on the KLU sparse solver instead of Sparse 1.3. A 1110 ns stretch at ff_cold took 288 s
  against 309 s with the same time points, and a whole pulser run read its figures within 0.005 dB.

The pulser at ff_cold then took 34 700 time points, and 744 s against 850 s with KLU alone (scratch runs side by
side on a busy machine).

Bench times
-----------

RESULTS
