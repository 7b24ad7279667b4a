Speed of the delay cell
=======================

The delay cell must give 125 ps a stage at tt with room to trim over the corners, and its delay should come from
the starving current rather than from the switching devices.

Failure
-------

With the switching devices at L = 0.5 um, as the mismatch budget first asked for the whole delay path, one
inverter alone took 190 to 300 ps at a fan-out of four: an L = 0.5 um pMOS gives 57 uA/um at full gate drive.
Two such inverters cannot make a 125 ps stage. With short switches but a line that ran on the rising launch edge,
the critical edge of the loaded inverter was a pMOS pull-up, and the stage spread 2:1 from ff_cold to ss_hot
(ten stages from 694 to 1400 ps at code 0), because the starving device never limited the current.

Fix
---

Only the starving devices are long (L = 0.5 um), and they set the delay. The launch buffer inverts, so the line
runs on a falling edge: the loaded inverter discharges the trim bank through its starved nMOS (36 times the VSTN
reference), and the first inverter, hardly starved, gives that nMOS a sharp gate. The switching devices are at
L = 0.13 um, wide enough to stay out of the way of the starving current. In scratch runs of six stages with an
ideal 40 uA reference, a stage took 118 ps at ss_hot and code 0 and 136 ps at ff_cold and code 31 (with a 9.8 fF unit), so the code
range covers 125 ps at every corner. The mismatch of the short devices is measured by bench line_mismatch.
