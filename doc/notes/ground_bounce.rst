Ground bounce between domains
=============================

The line (VDDL, VSSL), the tap drivers (VDDD, VSSD) and the PA (VSSP) have pads of their own, so that emission
cannot sag the rail that calibration trimmed.

Failure
-------

The first whole-circuit run at tt read -15.7 dBc of rejection, with the pulse widths spread from 94 to 183 ps.
Each tap gate charges about 1 pF of switch gates, and that charge returns through the switch channels to VSSP,
then through the VSSP and VSSD bond wires. VSSD moved against VSSP by -0.23 to +0.20 V during emission, which
half opened switches that should be off, and moved the thresholds at which the tap gates read the line.

Fix
---

On-chip cap_cmim ties close the loops on the die: 200 pF from VSSD to VSSP and 100 pF from VSSL to VSSD, beside
the 300 pF on VDDD and 52 pF on VDDL. The pads stay separate, so the rails keep their own DC paths. In a scratch
run of the generator with the package at a fixed code, VSSD stayed within -15 and +51 mV of VSSP, the widths of
the ten pulses lay between 117 and 134 ps, and the second pulse read -41.7 dBc.
