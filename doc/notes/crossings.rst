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

Each block's shortest bench ran once at each crossing without mismatch (``signoff sim
signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0``, commit 4e8bdd1, extracted array):

===================================  ==========  ==========  ===========
Figure                               ff_hot_low  ss_hot_bcs  ff_cold_wcs
===================================  ==========  ==========  ===========
calibration: chosen code (best)      18 (19)     5 (5)       20 (21)
calibration: trim step, %            2.00        2.44        2.37
calibration: smallest step, %        1.60        1.51        1.96
line_mismatch: line rejection, dBc   -49.10      -49.35      -46.87
line_mismatch: width error, ps       +6.08       -9.50       +14.79
line_mismatch: odd against even, ps  0.40        0.39        0.42
ratio: ratio error, %                0.0004      -0.0002     -0.0009
ratio: unit current, mA              1.754       1.704       1.829
===================================  ==========  ==========  ===========

The search ends between codes 5 and 20, inside the bank with room at both ends, and every step stays under
3.3%. The line bench runs at code 12, so its delay is not the calibrated one at these corners, and its widths
hold within the 15 ps of the segment width row. The width at ff_cold_wcs lies 0.2 ps inside that row.

Whole circuit
-------------

The pulser was started at the three crossings (commit 7dcbd45) beside a CI run, at the lowest priority, and each
run stopped at signoff's 30-minute limit unfinished, so no whole-circuit figure exists at the crossings yet. Run
alone, a pulser run on the extracted array takes about 19 minutes. The item stays in ``signoff/pending``.
