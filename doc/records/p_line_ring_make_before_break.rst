Ring of the P lines, second attempt: make before break
======================================================

The gates of the output devices of each tap gate were split and driven apart, so that the device that turns on
leads and the other still holds the line through the edge. The fourth stage became 40 / 6 um for the nMOS gate
and 24 / 36 um for the pMOS gate.

Run
---

The tap-gate harness of ``benches/tap_gates.py`` at ff_cold (ideal taps with 25 ps ramps, VDDD from an ideal
1.32 V source through 0.2 ohm, schematic array), with the tap gate's netlist edited in the harness's deck. The
deck was a scratch deck and is not committed. The result was recorded with commit 5d41fd2 in the note on the
ring of the P lines, section Attempts.

Result
------

=============================  ===========  =================
Figure                         Design       Make before break
=============================  ===========  =================
Highest P line over VSSD       1.3751 V     1.3371 V
Highest output-stage voltage   1.3751 V     1.3823 V
Segment width against a stage  +16.0 ps     +6.9 ps
P rise / fall                  25.0 / 19.5  41.2 / 32.0 ps
Supply charge of one burst     43.8 pC      59.5 pC
=============================  ===========  =================

The best figure is 1.3371 V on the line, 38 mV lower than the design's, against the 1.32 V of the row. The gate
of each output device rang instead (the nMOS gate about 1.38 V over its source), the overlap cost 36% more
supply charge, and the AND's B input device (MXNB) still held 1.463 V.
