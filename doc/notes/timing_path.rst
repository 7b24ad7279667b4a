Timing path: delay cell, tap gates and drivers
==============================================

Every tap of the line rises on launch. A delay cell holds one starved node, S, which a weak reset pMOS keeps
at VDDL between launches. When the cell's input rises, the switch MSW connects S to a starving stack of two
80/0.5 um nMOS devices biased from VSTN, and the stack discharges S together with the trim bank. S is read
once, by the restoring inverter MPO/MNO, whose output is the tap. That tap feeds the next cell, the two tap
gates and, at tap 10, the tap 10 buffer. VSTP is no longer used by the cell, and the port stays so that the
delay_line port list is unchanged.

The launch buffer and the tap 10 buffer are two kit inverters each. The REF replica in uwb_pulser is the
same two inverters, one launch stage with the two dummy tap-gate loads, one more cell and the two-inverter
output buffer. The calibration sweep measures the rising crossings of q0 and q10.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MST1, MST2 (delay_cell)
     - 80/0.5 um, two in series
     - Same L as the VSTN diode, 40 times its 40 uA, 80 um2 each for the stage sigma
   * - MSW
     - 40/0.13 um
     - About 0.1 V at the starving current, so the stack and not the switch sets the current
   * - MPR
     - 1.5/0.13 um
     - Reset only, weak so that its crowbar on the launch edge is small
   * - MPO, MNO
     - 48/0.2 um, 3/0.2 um
     - Tap edge, trips high so that the stack is still saturated when the tap moves
   * - C0 to C4, MT0 to MT4
     - 2.49 x 2.49 um units, binary, 1 um switches
     - A step of 3.0% at ss_hot, where the search ends lowest
   * - MAP/MAN, MBP/MBN (tap_gate)
     - 4/4 um at L 0.2 um
     - Equal load and threshold on both taps, no minimum length at the tap
   * - MB2P/MB2N
     - 12/4 um
     - b2 must rise nearly as fast as a1 falls
   * - MDP/MDN
     - 4/2 um dummy on a1
     - Sets the mean width of the unit current to one stage
   * - NAND and drivers
     - as drawn
     - Unchanged drive into nine switch gates; PA switch size unchanged

Results
-------

Line bench at tt, code 12 (schematic, no mismatch), run with
``signoff sim signoff/uwb_pulser.toml line_mismatch --corner tt --samples 0 -j 3``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ten_stage_delay_ns
     - 1.2442
   * - line_rejection_dbc
     - -47.19
   * - drain_rejection_dbc
     - -46.33
   * - stage_sigma_pct
     - 0.20
   * - edge_sigma_ps
     - 1.13
   * - width_error_ps
     - -10.8
   * - width_odd_even_ps
     - 0.44

Ten-stage delay of a chain of twelve cells with the tap loads and an ideal 100 uA reference (scratch deck, an
earlier tap-gate input size, so about 4% faster than the line bench at tt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 31
   * - tt
     - 0.936 ns
     - 1.610 ns
   * - ss_hot
     - 1.369 ns
     - 2.375 ns
   * - ss_cold
     - 1.267 ns
     - 2.261 ns
   * - ff_cold
     - 0.692 ns
     - 1.230 ns

With mismatch, 30 samples at tt and code 12 (``signoff sim signoff/uwb_pulser.toml line_mismatch --corner tt
--samples 30 -j 3``), 16 of 30 samples miss -35 dBc (median -34.7 dBc, worst -29.1 dBc). The samples read a stage sigma of 0.33 to 0.77% (median
about 0.5%), an edge sigma of 1.8 to 4.0 ps (median about 2.7 ps) and odd against even widths from -4.2 to
+5.7 ps, with the mean width from 15.4 to 5.7 ps short of a stage. The edge sigma after the line is the largest term. The NAND and the three driver stages are still at
L = 0.13 um, and they must be lengthened or split before this row can pass.

Unmet
-----

The corner spread is not fixed. At code 0 the line spreads 1.98 to 1 from ff_cold to ss_hot, while the bank
spans only 1.7 to 1. Expect the search to end on code 0 at ss_hot with the taps about 10% long, and on code 31
at ff_cold with the taps about 1.6% short. The calibration bench, the crossings and the line bench at ss_hot, ss_cold
and ff_cold were not run on this cut.

Failures met
------------

A single restoring inverter with a slow edge was tried first. S had to fall near 0.3 V before the tap moved, so
the stack was in triode for most of the ramp, and the next switch limited the current while its gate was still
rising. The delay then followed the inverters and not the starving current. Raising the inverter's trip point
and adding the gated pull-down helped with the edges, but did not change the spread.

A restoring stage of three inverters gave sharp taps, but at these loads it took about 237 ps a stage at tt.

The starving current alone varies from 0.99 mA (ss_hot) to 1.19 mA (ff_cold). That 20% comes from the 40 uA
reference in bias, where the VSTP mirror has only 0.2 V of headroom at ss_hot, so part of the spread belongs to
the bias block.

In the first tap gate for rising taps, the A path had one inversion and the B path two. b2 rose about 100 ps
after its tap, so x was low for only a few tens of ps and P reached 0.37 V. Widening b2's pMOS and the input
nMOS devices gave a full pulse with the unit current 39 ps short of a stage, and the dummy inverter on a1 brings
it to 11 ps short.
