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

Pure capacitive ties left the die ringing against the bond wires at about 3.6 GHz, 25 mV peak to peak, from one
clock edge to the next, and the whole-circuit run at tt ran past signoff's 30-minute limit. Each tie now has a
1.5 ohm rppd in series (130 um by 0.5 um). The ring then dies within about 20 ns of an edge, the scratch run reads -41.7 dBc with
VSSD within -27 and +64 mV of VSSP, and a 420 ns stretch of the pulser deck runs in a third of the time.
