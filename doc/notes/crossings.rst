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
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0``; commit 3a332a3, 30 um
cascode, extracted array):

===================================  ==========  ==========  ===========
Figure                               ff_hot_low  ss_hot_bcs  ff_cold_wcs
===================================  ==========  ==========  ===========
calibration: chosen code (best)      18 (19)     5 (5)       20 (21)
calibration: trim step, %            2.00        2.44        2.45
calibration: smallest step, %        1.61        1.51        1.92
line_mismatch: line rejection, dBc   -49.51      -49.17      -46.94
line_mismatch: width error, ps       +5.48       -10.97      +14.38
line_mismatch: odd against even, ps  0.50        0.48        0.45
ratio: ratio error, %                0.0004      -0.0003     -0.0009
ratio: unit current, mA              1.840       1.787       1.926
===================================  ==========  ==========  ===========

The search ends between codes 5 and 20, inside the bank with room at both ends, and every step stays under
3.3%. The line bench ran at code 12, so its delay is not the calibrated one at these corners, and its widths
hold within the 15 ps of the segment width row. The width at ff_cold_wcs lies 0.6 ps inside that row.

Whole circuit
-------------

The same ``make crossings`` ran the pulser at the three crossings, each run alone on one thread (17 to 19
minutes):

===================================  ==========  ==========  ===========
Figure                               ff_hot_low  ss_hot_bcs  ff_cold_wcs
===================================  ==========  ==========  ===========
rejection, dBc                       -46.54      -49.84      -46.39
peak density, dBm/MHz                -45.98      -47.22      -45.57
centre, GHz                          3.864       3.830       3.969
bandwidth, GHz                       1.623       1.614       1.677
mask margin, dB                      3.34        3.73        4.27
average power, mW                    0.735       0.600       1.016
lowest drain / compliance, V         0.665 /     0.644 /     0.859 /
                                     0.627       0.624       0.722
drain headroom, V                    0.039       0.020       0.137
device voltage, V                    1.1203      1.1277      1.3761
===================================  ==========  ==========  ===========

Every row is met at the crossings except the device voltage at ff_cold_wcs, which is set, as at ff_cold, by the
output nMOS of the tap gate of P1 as the line rings past VSSD (the note on the ring of the P lines); that row
stands open in ``signoff/pending``. These runs read the tap gates' output devices only; the bench has since read
every device of those gates, which was not rerun at the crossings. The centre frequency at ss_hot_bcs sits 30 MHz above its lower limit of
3.8 GHz: best-case passives make the drain and pad capacitance smaller, but the slow devices widen the segments.
The drain headroom is smallest at ss_hot_bcs, 20 mV.

The 36 um cascode of commit f1ea72f, run the same way, read centres of 3.842, 3.806 and 3.948 GHz and drain
headroom of 0.069, 0.051 and 0.173 V at the three crossings.

The crossings above were run on the line with the 1.5 um reset pMOS, before the change of the note on the
reset of the delay line, and were not run again after it.
