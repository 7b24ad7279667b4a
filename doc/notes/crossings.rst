Crossings of the ranges
=======================

The four corners of the specification put slow devices with worst-case passives at low supply, and fast devices
with best-case passives at high supply. The ranges also allow the crossings below, which are run once, outside
CI, with ``make crossings``. Its configuration, ``signoff/crossings/crossings.toml``, is the project's
configuration with three more corners.

==============  =======  ======  ======  =========================================
Corner          Devices  Supply  Temp.   Passives (res, cap, hbt)
==============  =======  ======  ======  =========================================
ff_hot_low      ff       1.08 V  85 C    bcs
ss_hot_bcs      ss       1.08 V  85 C    bcs
ff_cold_wcs     ff       1.32 V  -20 C   wcs
==============  =======  ======  ======  =========================================

Slow and cold (ss, 1.08 V, -20 C, wcs) is the corner ss_cold of the specification, so every CI run covers it.

Block benches
-------------

Each block's shortest bench ran once at each crossing without mismatch (``make crossings``, which runs
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0``; commit f1ea72f, 36 um
cascode, extracted array):

===================================  ==========  ==========  ===========
Figure                               ff_hot_low  ss_hot_bcs  ff_cold_wcs
===================================  ==========  ==========  ===========
calibration: chosen code (best)      18 (19)     5 (5)       20 (21)
calibration: trim step, %            2.00        2.45        2.39
calibration: smallest step, %        1.62        1.53        1.99
line_mismatch: line rejection, dBc   -49.14      -49.70      -47.11
line_mismatch: width error, ps       +4.96       -12.35      +13.95
line_mismatch: odd against even, ps  0.53        0.55        0.47
ratio: ratio error, %                0.0004      -0.0005     -0.0009
ratio: unit current, mA              1.934       1.879       2.032
===================================  ==========  ==========  ===========

The search ends between codes 5 and 20, inside the bank with room at both ends, and every step stays under
3.3%. The line bench runs at code 12, so its delay is not the calibrated one at these corners, and its widths
hold within the 15 ps of the segment width row. The width at ff_cold_wcs lies 1 ps inside that row.

Whole circuit
-------------

The same ``make crossings`` ran the pulser at the three crossings, each run alone on one thread (17 to 19
minutes):

===================================  ==========  ==========  ===========
Figure                               ff_hot_low  ss_hot_bcs  ff_cold_wcs
===================================  ==========  ==========  ===========
rejection, dBc                       -46.66      -49.09      -46.11
peak density, dBm/MHz                -46.02      -47.32      -45.64
centre, GHz                          3.842       3.806       3.948
bandwidth, GHz                       1.608       1.602       1.665
mask margin, dB                      2.95        3.34        4.34
average power, mW                    0.742       0.604       1.025
lowest drain / compliance, V         0.683 /     0.652 /     0.889 /
                                     0.614       0.601       0.716
drain headroom, V                    0.069       0.051       0.173
device voltage, V                    1.0801      1.0802      1.3202
===================================  ==========  ==========  ===========

Every row of the specification is met at the crossings. The centre frequency at ss_hot_bcs sits 6 MHz above its
lower limit of 3.8 GHz: best-case passives make the drain and pad capacitance smaller, but the slow devices widen
the segments, and the 36 um cascode costs about 50 MHz of centre at every corner (the note on the output stage).
The device voltage of these runs reads the PA devices and the on-die rails only. Run again at ff_cold_wcs with
the bench that also reads the tap gates' output devices (commit d47d2f4, ``signoff sim
signoff/crossings/crossings.toml pulser --corner ff_cold_wcs --samples 0``), the pulser read 1.3762 V, set by the
output nMOS of the tap gate of P1 (the note on the ring of the P lines), with every other figure as above. The
other two crossings run at 1.08 V and were not run again.
