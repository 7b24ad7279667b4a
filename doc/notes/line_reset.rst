Reset of the delay line
=======================

Each delay cell's starved node is pulled down on the launch edge through the starving stack and pulled back up
by the reset pMOS (MPR) when LAUNCH falls. The launch edge sets the taps, so MPR was first kept at 1.5 um to keep
its crowbar small against the starving current.

Failure
-------

With a 1.5 um MPR the line took 11.2 ns to come back to rest after LAUNCH fell at ff_cold and 28.8 ns at ss_hot
(LAUNCH falling to tap 10 falling, codes 0 and 31 alike, scratch runs of the calibration bench's sweep deck on
the line of commit 50e88a0). The reset crawled through the ten stages at about 1.1 ns a stage at ff_cold and
2.9 ns at ss_hot, while each starved node charged the restoring inverter's 48 um gate through one small device.

Two things follow. A launch spacing of 31.25 ns with LAUNCH high for 12.5 ns, the shortest that a pulse-position
modulator in front of the generator gives, leaves 18.75 ns for the reset, which ss_hot did not meet. And every
whole-circuit run paid for the slow reset: in the pulser at ff_cold each search cycle took about 1470 time
points, of which about 820 followed the falling edge over its 10 ns (note on CI time).

Fix
---

MPR is 4 um. In the same scratch runs the reset takes 5.5 ns at ff_cold and 14.0 ns at ss_hot (a 6 um MPR of
two fingers gave 4.2 and 10.6 ns, but stopped a whole pulser run at ff_cold with 'Timestep too small' at
900 ns twice, in two decks). The crowbar on the launch edge makes the ten stages about 3% slower at every code
(LAUNCH to tap 10 at code 0 and ff_cold, 0.753 against 0.776 ns), so the search ends one code lower: code 14 at
tt and 3 at ss_hot (calibration bench, runs of commit c201e5e), with the trim step at the code unchanged at
2.57 and 2.99%. The untrimmed run now holds code 14 and the line bench runs at code 10, the codes that give the
calibrated stage at tt. A pulser search cycle at ff_cold now takes about 1280 time points.
