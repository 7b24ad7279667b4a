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
