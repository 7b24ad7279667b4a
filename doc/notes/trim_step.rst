Trim step at ss and range at ff
===============================

The search must leave the ten stages within one trim step of 1.25 ns, and the step must stay under 3.3% at
ss_hot, where it is largest. The bank of each delay cell is binary, 31 units of cap_cmim.

Failure
-------

With units of 2.2 um x 2.2 um the calibration bench read a step of 3.95% at ss_hot and 3.89% at ss_cold at the
chosen codes (4 and 5), against 2.6% at tt and 2.0% at ff_cold, where the search needed code 25.

Cause
-----

The starved stage does not set the delay alone. From ff_cold to ss_hot the ten-stage delay at code 0 spreads
1.76 to 1, and the delay that the bank adds spreads 1.78 to 1, close to plain inverters. The likely reason is
that the series switch of the starved stage and the threshold of the next stage follow the corner, so the charge
current of the bank is not the mirrored reference alone; no run has yet separated the two. A code then adds about 49 ps to ten stages at ss_hot and 26 ps at ff_cold.

Fix
---

Units of 2.0 um x 2.0 um cut the step to 3.22% at ss_hot and 3.16% at ss_cold, and 2.13% at tt (calibration
bench at the four corners, with its sweep at reltol 1e-3). The bank then falls short of 1.25 ns at ff_cold even
at code 31 (1.2455 ns), so no range is left at the fast corner, and the search there ends on code 31 with the
taps 0.4% short. A part whose line is faster still ends on code 31 with its taps shorter, which moves the centre
frequency up inside its window. Narrowing the spread itself, with a switch in the starved stage that is wide enough for the mirrored current to set the charge, is the next step.
