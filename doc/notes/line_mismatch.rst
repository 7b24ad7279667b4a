Mismatch of the delay line and tap gates
========================================

Bench line_mismatch runs the delay line, its tap gates and the PA gates that load them at the typical calibrated
code (18), one launch a mismatch sample. It builds the pulse from ideal segment currents at the measured edges of
P1 to P10, scaled so that the ten stages span 1.25 ns as calibration makes them, and prints the side-band
rejection of that pulse (line_rejection_dbc). The project's row line_rejection holds it to -35 dBc in each of
30 samples.

Failure
-------

With the line and tap gates of the first cut, 28 of 30 samples miss the row. The run
``signoff sim signoff/uwb_pulser.toml line_mismatch --corner tt --samples 30`` read -37.0 to -25.7 dBc, with a
pulse-width sigma of 3.7 to 8.8 ps within a sample and a pulse-spacing sigma of 2.1 to 6.9 ps. The budget
allows 0.3 ps a pulse edge and 0.3% a stage.

Scratch runs of three samples (seeds 15, 16 and 17) with the mismatch of one part switched off (mm_ok=0) split
the error:

=====================================  ================  ==================  ==================
Mismatch left on                       Width sigma (ps)  Spacing sigma (ps)  Rejection (dBc)
=====================================  ================  ==================  ==================
Tap gates only                         4.2 to 9.6        3.0 to 5.6          -36.1 to -38.2
Delay cells only                       1.6 to 2.2        0.9 to 1.7          -37.8 to -43.7
Tap-gate input and logic stages only   5.0 to 6.1        1.8 to 4.4          -29.1 to -37.6
Tap-gate drivers only                  2.3 to 2.4        2.1 to 2.7          -33.7 to -40.5
=====================================  ================  ==================  ==================

The tap gates dominate. Each tap is read twice, by the input inverter of the gate before it and of the gate
after it, on a slow starved ramp, and the rising and falling edges of a pulse then pass through different
devices of L = 0.13 um, whose length error alone is 1.5% a device.

Attempts
--------

1. Input inverters of the tap gate at 3/6 um and L = 0.26 um (four times the area, half the length error). The
   same three seeds read -31.8, -33.5 and -40.9 dBc (width sigma 2.1 to 4.0 ps), against -25.8 to -37 dBc
   before, with -45.9 dBc without mismatch. Not enough, and not taken into the design.
2. The tap gate of the note on the tap gate window (input inverters 3/6 um at L = 0.13 um, NAND devices of
   12 and 24 um), which the ss corners needed, with trim units of 2.0 um and code 18. The same 30-sample run
   read -42.1 to -27.0 dBc, with 24 of 30 samples missing, a pulse-width sigma of 2.4 to 7.3 ps and a
   pulse-spacing sigma of 1.5 to 5.5 ps.

The row stays unmet and listed. The fix needs a change of structure rather than of sizes: one buffer a tap,
shared by the two gates that read it, so that a buffer's error moves the boundary between two segments instead
of opening a gap; lighter switch gates, so that the drivers need fewer stages; and wider starving devices in the
delay cell.
3. The reworked timing path: each starved node read once by its restoring inverter, a starving stack of two
   80/0.5 um devices, and the redrawn tap gate (note on the timing path). The bench now reads the segment
   edges from the drain currents of the extracted array, at code 12. With every tap-gate device split into
   instances, 3 of 30 samples missed (-46.5 to -33.4 dBc, median -39.3, edge sigma 1.3 to 2.2 ps). The
   whole-circuit runs then stopped at the 30-minute limit, so the last three driver stages became single
   devices, and the CI run of commit 7dcbd45 read 9 of 30 misses (-46.0 to -30.5 dBc, median -36.1, edge sigma
   1.4 to 2.7 ps, odd against even width -2.8 to +2.9 ps).

With the 30 um unit cascode and about 18 times IREF a unit, the CI run of commit d8038c2 read 9 of 30 misses
(-46.3 to -30.3 dBc, median -36.2, edge sigma 1.5 to 2.8 ps, odd against even width -2.7 to +3.0 ps). With the
4 um reset pMOS of the note on the reset of the delay line the bench runs at code 10, which gives the calibrated
stage there, and the CI run of commit a411b90 read 10 of 30 misses (-45.2 to -30.2 dBc, median -36.1, edge
sigma 1.88 ps median). The whole generator over 30 mismatch samples, each at its own code, misses -35 dBc in 4
of them (note on model agreement).

After three attempts the row stays unmet and listed, with the edge sigma at the unit currents (1.9 ps median
against the 0.5 ps of the budget) as the term left. The odd against even width over mismatch (up to 2.9 ps
against 1 ps) is the other.
