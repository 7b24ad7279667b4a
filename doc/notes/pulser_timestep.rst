Time steps of the whole-circuit runs
====================================

Failure
-------

The first pulser runs stopped with 'Timestep too small' at the first clock or reference edge, naming the drain
pad, VSSP or a dac_bridge branch of the logic. Runs without the balun, or without the XSPICE logic, finished.
With XSPICE devices in a circuit, ngspice cuts trtol from 7 to 1, and together with the tightly coupled balun
windings the step at a source breakpoint collapsed.

Fix
---

The options add abstol=1e-10 and vntol=1e-5 (100 pA and 10 uV, far below anything that the figures resolve),
and the whole-circuit decks set xtrtol=7 before the run, which keeps ngspice's usual trtol. Each change alone let
the failing run finish.

Run time
--------

The CI run of the first full configuration stopped every pulser, untrimmed and calibration run at its 30-minute
time-out. A pulser run at tt took 25 minutes, 107 000 steps, of which three quarters fell in the search. Even
with the damped ground ties of the note on ground bounce, each LAUNCH and reset edge rings the die against the
drain bond wires at 5.7 GHz (the drain pads swing 0.3 mV rms,
with a Q near 300 that only the wire resistance sets), and at reltol 1e-4 the steps followed that ring for 9 ns
after every edge. A snubber at the balun's centre tap did not touch it, and a common-mode RC across the drains
halved it only at a cost in signal.

The whole-circuit decks therefore run the search at reltol 1e-3 and switch to the project's reltol when PULSE_EN
rises, before the first emitted pulse. The calibration bench's sweep and search run at 1e-3 as well, and its
sweep leaves out the PA array, whose switch gates sit at 0 V there. At 1e-3 the ten-stage delay reads 2.6 to
3.6 ps long and the step between codes is within 0.1 ps of its value at 1e-4. A pulser run at tt now takes
11 minutes alone and about 19 with eight runs sharing the machine (signoff sim of the pulser bench, at tt alone
and at the four corners next to the four untrimmed runs).
