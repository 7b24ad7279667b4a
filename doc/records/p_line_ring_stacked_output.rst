Ring of the P lines, third attempt: stacked output stage
========================================================

The output stage of each tap gate was stacked: 400 / 200 um switching devices under cascodes whose gates sit on
VSSD and VDDD, with the fourth stage doubled, so that the line's swing stays off the switching devices.

Run
---

The tap-gate harness of ``benches/tap_gates.py`` at ff_cold (ideal taps with 25 ps ramps, VDDD from an ideal
1.32 V source through 0.2 ohm, schematic array), with the tap gate's netlist edited in the harness's deck. The
deck was a scratch deck and is not committed. The result was recorded with commit 5d41fd2 in the note on the
ring of the P lines, section Attempts.

Result
------

=============================  ===========  ==============
Figure                         Design       Stacked output
=============================  ===========  ==============
Highest P line over VSSD       1.3751 V     1.3645 V
Highest output-stage voltage   1.3751 V     1.3741 V
Segment width against a stage  +16.0 ps     +6.5 ps
P rise / fall                  25.0 / 19.5  32.9 / 27.4 ps
Supply charge of one burst     43.8 pC      67.4 pC
=============================  ===========  ==============

The best figure is 1.3645 V on the line, against the 1.32 V of the row. The node between each pair of stacked
devices rang past the rail in the same way (the pMOS cascode's source 1.3741 V over its gate), the supply charge
rose by 54%, and the AND's B input device (MXNB) still held 1.463 V.
