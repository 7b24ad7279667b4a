Ring of the P lines, first attempt: slower gate edge
====================================================

About 35 ohm of rppd was placed in series with the gates of each tap gate's output stage, so that the edge
coupled through their gate-drain capacitance into the P line rises more slowly. A smaller fourth stage (50 / 25
um instead of 90 / 45 um) was tried on the way.

Run
---

The tap-gate harness of ``benches/tap_gates.py`` at ff_cold (ideal taps with 25 ps ramps, VDDD from an ideal
1.32 V source through 0.2 ohm, schematic array), with the tap gate's netlist edited in the harness's deck. The
deck was a scratch deck and is not committed. The result was recorded with commit 5d41fd2 in the note on the
ring of the P lines, section Attempts.

Result
------

=============================  ===========  ================  ===============
Figure                         Design       Smaller stage     Series rppd
=============================  ===========  ================  ===============
Highest P line over VSSD       1.3751 V     1.3649 V          1.3596 V
Highest output-stage voltage   1.3751 V     1.3706 V          1.3596 V
Segment width against a stage  +16.0 ps     not read          +14.3 ps
P rise / fall                  25.0 / 19.5  not read          37.6 / 31.2 ps
Supply charge of one burst     43.8 pC      not read          43.5 pC
=============================  ===========  ================  ===============

The best figure is 1.3596 V on the line and its output stage, against the 1.32 V of the row. The fourth stage's
nMOS, ahead of the resistor, still held 1.377 V, and the AND's B input device (MXNB) held 1.463 V as in the
design, so the gate's highest device voltage did not come down.
