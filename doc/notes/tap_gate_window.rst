Tap gate window at ss
=====================

A tap gate turns the falling edges of two adjacent taps into one pulse on its P line. The NAND3 of the gate pulls
its output down from the moment tap k-1 has fallen (through the B inverter) until tap k has fallen (through the A
inverter and a second inverter), so its window is one stage delay plus one inverter. Three inverters then drive
the nine switch gates of the group.

Failure
-------

In the first pulser runs at ss_hot and ss_cold the search ended normally (codes 6 and 7, about 122 ps a stage),
but no pulse reached the antenna after CAL_DONE. The P lines rose only 60 mV. A bench of one tap gate with ramped
inputs and nine switch gates as its load read a full pulse at tt from a 125 ps window, but at ss_hot only 0.16 V
from 125 ps and a full pulse only from 200 ps. The stack of three 6 um nMOS devices discharged the NAND output too
slowly, and the short low pulse died in the first driver stage. The untrimmed run at ss_hot (code 16, about
180 ps a stage) still emitted, which hid the fault.

Fix
---

The two switching nMOS devices of the NAND3 are 12 um and the EN device 24 um, and the A and B input inverters
are 3/6 um. The same one-gate bench then passes a full pulse from 100 ps at ss_hot. P is now wider than the window
at every corner, by about 60 ps at tt and 80 ps at ss, and the PA switches, which turn on late and off early,
trim it back.

Scratch runs of the whole pulser compared three versions at tt, ss_hot and ss_cold:

.. list-table::
   :header-rows: 1

   * - Tap gate
     - tt
     - ss_hot
     - ss_cold
   * - NAND 6 um (the first cut)
     - -42.6 dBc, 3.95 GHz
     - no pulse
     - no pulse
   * - NAND 12 um, EN 24 um
     - -40.3 dBc, 3.85 GHz
     - -32.8 dBc, drain headroom -29 mV
     - -29.8 dBc, drain headroom -72 mV
   * - The same with 3/6 um input inverters
     - -39.2 dBc, 3.82 GHz
     - -37.4 dBc, 3.89 GHz
     - -35.6 dBc, 3.79 GHz
   * - The same with a 2/4 um dummy on b1, 10 ps narrower
     - -40.6 dBc, 3.87 GHz
     - -33.1 dBc, drain headroom -17 mV
     - -31.5 dBc, drain headroom -63 mV

The third is the design. Its rejection holds at every corner, at the cost of 3 dB at tt and a centre frequency
at the low end of the window at ss. The narrower pulse of the fourth raises the centre but loses the ss corners,
so the centre frequency at ss stays open. These runs used trim units of 2.2 um; with the 2.0 um units of the
design the results table gives the sign-off figures.
