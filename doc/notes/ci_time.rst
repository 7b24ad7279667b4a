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
- Lighter pads (1 fF instead of 50 fF) gave 14% more points, and ground ties of 5 ohm instead of 1.5 ohm 1%
  more; neither was pursued.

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

The CI run of commit a411b90 (``.ci/run`` on a clean clone with an empty home folder, 8 cores) took 27.0
minutes from start to end: 23.7 minutes of the uwb_pulser configuration's spec check, 101 s of its faults, the
pa_array configuration (DRC, LVS, extraction, the array bench and its fault) in about 2 minutes, and the Python
tests in 24 s. The times under CI below are read from the run folders' files by ``benches/run_times.py``. The
times alone come from ``signoff sim`` of one bench at one corner on a machine with no more ngspice runs than
cores; the column says how many ran side by side.

====================  ======================  ====================================  ==================
Bench                 Runs                    Alone, one run                        Under CI, one run
====================  ======================  ====================================  ==================
pulser                4 corners               12.0 to 12.8 min (4 side by side,     14.4 to 15.5 min
                                              commit 23e68f6); ff_cold was 16.3
                                              min alone before
untrimmed             4 corners               4.7 to 5.8 min (7 side by side)       2.9 to 4.0 min
calibration           4 corners               6.2 and 6.5 min at ss_hot and tt (3   8.8 to 9.1 min
                                              side by side)
model                 tt                      7.8 min (7 side by side)              12.7 min
model_table           tt                      not run alone                         4.7 min
line_mismatch         30 samples, 4 corners   under 0.5 min (3 side by side)        0.4 to 0.5 min
ratio                 30 samples              not run alone                         0.3 min
flow                  once                    not run alone                         2.1 min
logic, logic_reset    once                    not run alone                         under 0.1 min
====================  ======================  ====================================  ==================

The four pulsers and the four calibrations start first and end by 15.7 minutes; the model bench starts at
10.9 minutes and ends at 23.6, last of all. The spec check's runs add up to 153 CPU minutes; the review's failed
CI of 50e88a0 used about 287 CPU minutes in all, with other runs beside it. The pulser under CI's load stays at about half of signoff's 30 minutes.
