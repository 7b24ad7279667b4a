Timing path: delay cell, tap gates and drivers
==============================================

Every tap of the line rises on launch. A delay cell holds one starved node, S, which a weak reset pMOS keeps
at VDDL between launches. When the cell's input rises, the switch MSW connects S to a starving stack of two
80/0.5 um nMOS devices biased from VSTN, and the stack discharges S together with the trim bank. S is read
once, by the restoring inverter MPO/MNO, whose output is the tap. That tap feeds the next cell, the two tap
gates and, at tap 10, the tap 10 buffer. VSTP is no longer used by the cell, and the port stays so that the
delay_line port list is unchanged.

The launch buffer and the tap 10 buffer are two kit inverters each. The REF replica in uwb_pulser is the same
two inverters, one launch stage with the two dummy tap-gate loads, one more cell and the two-inverter output
buffer. The calibration sweep measures the rising crossings of q0 and q10.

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
   * - M5, M6 (bias)
     - 8/0.5 um
     - The 40 uA mirror that feeds the VSTN diode stays saturated at ss_hot
   * - tap_gate
     - listed under Tap gates and drivers
     - each device has its own reason there

Line bench
----------

Without mismatch, at code 12 at every corner (``signoff sim signoff/uwb_pulser.toml line_mismatch --corner
CORNER --samples 0``, commit 7dcbd45, extracted array):

==========  ===============  ==============  ===============  ==================
Corner      Line rejection   Edge sigma      Width error      Odd against even
==========  ===============  ==============  ===============  ==================
tt          -48.98 dBc       1.29 ps         +9.43 ps         0.35 ps
ss_hot      -49.22 dBc       1.87 ps         -7.80 ps         0.47 ps
ss_cold     -49.20 dBc       1.90 ps         -12.66 ps        0.38 ps
ff_cold     -47.30 dBc       1.06 ps         +14.50 ps        0.37 ps
==========  ===============  ==============  ===============  ==================

The edge sigma without mismatch is a pattern that every sample shares: the stop edges move by up to 3 ps with the
segment's weight and its neighbours, which a run on ideal taps traced to the PA rather than the tap gates (see
Tap gates and drivers). The
results table of the README gives the 30 mismatch samples of the CI run.

Trim range
----------

The search must end a few codes inside the bank at every corner. The calibration bench sweeps every code and
then runs the search in d_cosim (``signoff sim signoff/uwb_pulser.toml calibration --corner CORNER``). With the
tap gate of the first redraw, the sweep read:

==========  ===============  ================  =========
Corner      Code 0, ns       Code 31, ns       Best code
==========  ===============  ================  =========
tt          0.7657           1.7139            16
ss_hot      1.0627           2.2511            5
ff_cold     0.6002           1.3723            26
==========  ===============  ================  =========

The search ended on codes 15, 5 and 25, with steps of 2.58%, 3.01% and 1.98% at the chosen code. The present
tap gate loads each tap more and moves the best codes to 15, 4, 5 and 26 at tt, ss_hot, ss_cold and ff_cold (CI run of
commit 7dcbd45).

Failures met
------------

The first cell of this form had a 16 um switch and a restoring inverter that tripped near 0.3 V. With S that low,
the stack sat in triode and the switch's drop set the current, so the line spread 1.98 to 1 at code 0 from
ff_cold to ss_hot while the bank spanned 1.7 to 1. A 40 um switch and a stronger pMOS (48 um against 3 um of
nMOS) took the spread at code 0 to 1.76, and a bank 1.2 times larger in capacitance, re-centred by the stack
width, fits both ends with the steps under 3.3%. Widening the bias mirror from 2 um to 8 um moved the spread by
under 1%, so the mirror was not the cause.

A gated pull-down (3 um, on while the input is high) sharpened the tap but made a regenerative loop on S. During
the bias start-up, with VSTN near 0.2 V, S of the launch stage crept down for tens of ns, and the search deck
stopped with a time step too small at ss_hot (reltol 1e-3; it ran at 5e-4 and below). Without the pull-down the
same deck runs through.

A restoring stage of three inverters gave sharp taps, but at these loads it took about 237 ps a stage at tt.

A starving device between S and the switch, with the switch at VSSL, left its source node floating high between
launches. On each launch that node fell by about 0.6 V and kicked VSTN down through the gate capacitance of the
eleven stages, by 0.2 V in a scratch run, so the switch stays on top.

In the first tap gate for rising taps, the A path had one inversion and the B path two. b2 rose about 100 ps
after its tap, so x was low for only a few tens of ps and P reached 0.37 V. Widening b2's pMOS and the input
nMOS devices gave a full pulse with the unit current 39 ps short of a stage.

Tap gates and drivers
---------------------

Tap gate k asserts P_k from the rise of tap k-1 (pin B) to the rise of tap k (pin A) while EN is high. B drives
the NAND3 directly and A drives it through one inverter (a1). The pulse starts when B pulls x down through a
stack that a1 and EN already hold on, and it ends when a1 falls and MXPA pulls x up. Five inverters then drive
the P line, which carries nine switch gates (about 0.9 pF) and about 50 fF of wire. A start edge passes six
stages after its tap and a stop edge seven. Odd and even gates are the same cell and every tap rises, so odd and
even segments are built by the same devices in the same order.

MXPA sets the width of the unit-current segment. A stronger MXPA ends the pulse earlier: in scratch runs of the
same bench at tt, 6 um read +32 ps and 10 um +15 ps.

The A inverter (MAP, MAN) is 6 um of pMOS and 10 um of nMOS, and the B devices (MXPB, MXNB) 6 um and 8 um, at
L = 0.13 um. The wider MAN lets a1 fall sooner, which centres the unit-current width over the corners: with 8 um
the line bench read -8.2 ps at ss_cold and +17.6 ps at ff_cold, with 10 um -14.0 ps and +14.4 ps (code 16, no
mismatch). Each tap drives the A pin of one gate and the B pin of the next, and the dummy gates xg0 and xg11 of
delay_line give taps 0 and 10 the same pair, so every tap carries the same load.

Every device is drawn as separate instances (xschem vector names such as MD5P[19:0], with w and ng given per
instance). The PDK's mismatch model gives each instance its own length error of 2 nm and width error of 4 nm
(one sigma), whatever its width, and neither m nor ng averages them. At L = 0.13 um a single wide device
therefore carries about 1.5% of length error. Splitting a device into n instances divides that term by the square
root of n and leaves the threshold mismatch as it was. Instances keep two or more fingers where the device
allows, because one instance a finger adds drain diffusion. The nets between instances carry wire labels (a1, x,
n1, n2, y1 to y4), because xschem would otherwise netlist the net between two vector instances as a bus.

.. list-table::
   :header-rows: 1

   * - Device
     - Total W/L (um)
     - Instances
     - Reason
   * - MAP, MAN
     - 6/0.13, 10/0.13
     - 2, 2
     - a1 falls sooner, which centres the width over the corners
   * - MXPB, MXNB
     - 6/0.13, 8/0.13
     - 2, 2
     - B reads the tap directly, so the start edge passes one stage less
   * - MXPA
     - 9/0.13
     - 2
     - Sets the segment width (see above)
   * - MXNA, MXNE
     - 8/0.13, 16/0.13
     - 2, 2
     - MXNA as MXNB, MXNE static and wide to shorten the stack
   * - MXPE
     - 1/0.13
     - 1
     - Holds x high while EN is low, static
   * - MD1P, MD1N
     - 8/0.13, 4/0.13
     - 2, 1
     - Light load on x
   * - MD2P, MD2N
     - 18/0.13, 9/0.13
     - 3, 2
     - Fanout near 2.2 a stage
   * - MD3P, MD3N
     - 40/0.13, 21/0.13
     - 5, 3
     - Fanout near 2.2 a stage
   * - MD4P, MD4N
     - 90/0.13, 45/0.13
     - 10, 5
     - Fanout near 2.2 a stage
   * - MD5P, MD5N
     - 200/0.13, 100/0.13
     - 20, 10
     - 5 um fingers into nine switch gates, as before

The PA switch and the gate-load dummies in pa_array are unchanged.

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

The testbench ``benches/tap_gates.py`` drives the ten tap gates and the two dummy gates from ideal taps, 125 ps
apart, each a ramp from 0 to VDD in 30 ps at tt, 45 ps at ss and 25 ps at ff. It loads them with pa_array, the
bias block fed 100 uA, 50 fF of wire on each P line and each drain on the supply through 20 ohm, and it measures
the segments with uwb_measure.segments as line_mismatch does. The P edges are those of P5, and the current edges
those of segment 5 on outp2, both from 10 to 90%. You can run it after ``make all``.

Without mismatch, run with ``python3 benches/tap_gates.py --corners tt,ss_hot,ss_cold,ff_cold``:

.. list-table::
   :header-rows: 1

   * - Corner
     - width_error_ps
     - width_odd_even_ps
     - edge_sigma_ps
     - P rise, fall (ps)
     - Current on, off (ps)
   * - tt
     - +15.84
     - -0.04
     - 0.93
     - 39.2, 29.6
     - 10.6, 49.7
   * - ss_hot
     - -20.08
     - -0.13
     - 0.52
     - 60.8, 45.2
     - 17.4, 65.3
   * - ss_cold
     - -24.00
     - -0.07
     - 0.60
     - 58.1, 42.1
     - 15.8, 59.9
   * - ff_cold
     - +18.78
     - +0.00
     - 0.81
     - 26.9, 21.4
     - 11.8, 39.2

The edge sigma is not zero without mismatch. The start edges lie within 0.3 ps of one another, but the stop edges
follow the weight of the segment and of its neighbour by up to 3 ps, and this pattern comes from the PA rather
than from the gate. With the earlier gate it read 0.86 ps at tt, and 0.76 ps with whole pa_unit instances in
place of the gate-load dummies, where the stop edge of segment 1 was 2 ps late and that of segment 10 1.6 ps
early.

Mismatch
~~~~~~~~

With 30 samples at tt, run with ``python3 benches/tap_gates.py --corners tt --seeds 1-30``. The earlier gate was
run on the same testbench as a scratch copy with the netlist of the earlier xschem/tap_gate.sch:

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier gate
     - This gate
   * - edge_sigma_ps, median (range)
     - 2.87 (1.90 to 4.20)
     - 1.54 (0.91 to 2.33)
   * - width_odd_even_ps, range
     - -2.04 to +7.77
     - -1.68 to +2.48
   * - width_error_ps, range
     - -14.47 to -9.01
     - +14.55 to +16.52
   * - Sigma of each start edge over the samples
     - 1.8 to 2.6 ps
     - 0.89 to 1.27 ps
   * - Sigma of each stop edge over the samples
     - 2.5 to 3.3 ps
     - 0.78 to 1.42 ps

The sigma of each edge over the samples leaves out the pattern that every sample shares, so it is the mismatch
term alone. It is about 1.1 ps, against the 0.5 ps that the budget allows for every source after the taps. The
front devices (MAP, MAN, MXPA, MXPB, MXNB, MXNA) are split into two instances only, at L = 0.13 um, while the
drivers use up to 20, so the front is the likely main term. This gate was not run with mismatch in the front
alone. Longer channels or more instances in the front are the next step, and both add load on the taps.

On the whole line (``signoff sim signoff/uwb_pulser.toml line_mismatch --corner tt --samples 0``, code 12, no
mismatch) the new gate reads a line rejection of -45.35 dBc, a drain rejection of -44.43 dBc, width_error_ps
+14.69, width_odd_even_ps +0.38 and edge_sigma_ps 0.81. The ten stages take 1.2891 ns, against 1.2442 ns with the
earlier gate, because each pin now puts 6/8 um at L = 0.13 um on its tap instead of 4/4 um at L = 0.2 um.

With 30 samples of the whole line (``signoff sim signoff/uwb_pulser.toml line_mismatch --corner tt --samples 30
-j 3``) no sample misses -35 dBc. The line rejection reads -38.3 dBc median and -35.26 dBc worst (sample 26),
against 16 misses with the earlier gate. The samples read an edge sigma of 1.01 to 1.95 ps (median 1.43 ps), odd
against even widths from -3.19 to +2.96 ps and width_error_ps from +13.1 to +16.2 ps. These figures include the
line's own stage mismatch (median 0.53%).

Unmet
~~~~~

The mean segment width does not stay within 15 ps at every corner. It spans 43 ps, from -24 ps at ss_cold to
+19 ps at ff_cold, against a window of 30 ps. Two terms set the spread. At ss the drivers shorten the pulse
(x is low for 155 ps at ss_hot and P is high for 130 ps, against 144 and 142 ps at tt), and the PA turns P into a
current 25 ps shorter than P at ss_hot, 1 ps shorter at tt and 6.5 ps longer at ff_cold, because the switch turns
on only above the discharged tail and P is slower at ss. Sharper P edges at ss would cut both terms, at a cost in
driver power. MXPA is set so that the corners sit about evenly around zero.

The mismatch of each edge after the taps is about 1.1 ps against 0.5 ps, and odd against even widths spread to
about 3 ps on the whole line with mismatch, against 1 ps.

The heavier tap load makes the line about 3.6% slower at code 12, which moves every calibrated code. The line bench
at ss and ff, calibration, the pulser and the power of the tap drivers were not run with this gate.

Failures met
~~~~~~~~~~~~

The earlier gate delayed the stop edge with a dummy inverter on a1, which slowed the a1 edge that MXPA reads, so
the threshold mismatch of MXPA became picoseconds. With mismatch in the front devices alone (six samples at tt),
the stop edges read 1.2 to 2.6 ps of sigma and the start edges 0.3 to 1.2 ps. With mismatch in the three driver
stages alone, every edge read 0.4 to 2.5 ps, because each of those single instances at L = 0.13 um carried its
own length error.

Splitting every finger into its own instance (ng = 1) added drain diffusion, slowed x and the drivers, and left P
short of full swing at tt.

Three inversions on A with sharp edges (and two on B) made the segments 32 to 48 ps too wide at tt, and resizing
the extra inverters did not bring them back, because each stage adds about 24 ps.

With B on the NAND and the three-stage driver of the earlier gate, P never reached half rail at ss_hot. The
stages after x took 75 to 90 ps each there (fanout about 4) and swallowed the 150 ps low pulse on x. Larger first
stages (24/12 and 96/48 um) did not help. Five stages at a fanout near 2.2 pass the pulse at every corner. The
earlier gate has the same three-stage driver and was not run at ss_hot.
