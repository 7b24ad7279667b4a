Gate drive of the PA groups
===========================

Every tap gate drives one group of switches, from 1 unit (P1, P10) to 9 units (P5, P6). The switch of a unit
turns on when its gate passes the threshold above a discharged tail node, and turns off while the tail still
sits near 0.3 V, so on a slow edge the current segment starts late and ends early. The effect grows with the edge
time and with the threshold's share of the gate swing.

Failure
-------

A scratch run of pa_array, bias and package with ideal 125 ps gate pulses, each through the same 50 ohm, read
-29 dBc of rejection at ss, -20 C with 1.08 V on the gates and 1.32 V on the supplies, but -41.5 dBc with the two
swapped. The 9-unit groups see an RC about nine times that of the 1-unit groups, so their segments narrow more and
the segment weights no longer follow 1, 3, 6, 8, 9, 9, 8, 6, 3, 1. The drain headroom was not the cause.

Fix
---

Drive each group with a strength in proportion to its unit count, so that every gate sees the same edge. With a
source resistance of 100 ohm divided by the unit count and 50 ps linear edges (40 ps from 10% to 90%), the same
scratch runs read between -43.6 and -45.5 dBc at tt, ss_hot, ss_cold and ff_cold.

In the generator the same end is reached with equal loads rather than graded drivers: every pulse line drives
nine switch gates, its own units and gate-load dummies in pa_array (the switch device of a unit alone, drain and
source on VSSP, so it carries no current), and the ten tap gates are one design. The dummies were first whole
pa_unit instances. As the unit's own switch device, with its source and drain on VSSP rather than on the tail
and mid nodes, a dummy gives nearly the same gate load and takes two devices out of every whole-circuit run,
72 in all.
