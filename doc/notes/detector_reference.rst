Reference of the phase detector
===============================

The StrongARM latch compares the buffered tap 10 edge (D) with a fixed reference at the moment the buffered
reference edge (CLK) turns its tail on.

Failure
-------

With the reference at mid-rail, the nMOS input device on the reference side had little overdrive, and the latch
took longer to resolve than D took to arrive. A D edge 100 ps after the clock still overturned the decision and
read EARLY, which would have made every tap about 10 ps long after calibration.

Fix
---

The reference sits at four fifths of the rail (five equal rhigh resistors, 5 uA), the input pair is 8 um and the
tail 16 um, and the inverters that condition D and CLK see equal gate loads (a dummy gate on D stands for the
tail and precharge gates on CLK). In scratch runs of the detector driven by matched kit buffers, the decision
flips with D between 4.5 ps before and 10.5 ps after CLK over tt, ss_hot, ss_cold and ff_cold.
