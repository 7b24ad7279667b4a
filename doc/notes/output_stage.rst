Output stage margins
====================

The unit current, the balun ratio and the drain bond wires set the peak density and the drain swing together.
The output stage now uses a balun ratio of 2.4, two pads of two bond wires on each drain, a unit cascode of
30 / 0.25 um a half stack, a unit current of about 18 times IREF and a VCAS that stays 20 mV below VDDL at
ss_hot.

Failure
-------

At n = 1.5 with one pad of two wires on each drain (0.7 nH), the drains swung 0.5 V below the supply at ss, to
0.58 V at ss_cold and 0.62 V at ss_hot, below the stack's compliance. The peak density sat 0.6 dB above its lower
limit at tt and ss_hot, and the 4 GHz transfer fell with every femtofarad that extraction adds to a drain. With
ideal 125 ps gate pulses, 0.4 pF more on each drain at n = 1.7 lowered the peak density at tt from -47.16 to
-48.83 dBm/MHz and the rejection from -44.9 to -43.0 dBc, and left -49.66 dBm/MHz at ss_cold.

Fix
---

Each drain now has two pads of two wires, placed apart (0.42 nH). The density rises with n while the drain
capacitance shunts the current at 4 GHz, and from n = 2.2 up the transfer no longer falls with more capacitance.
At n = 2.4 the peak density moves by under 1 dB, and the rejection by 0.6 dB, for 0 to 0.8 pF more on each
drain, so the choice holds for the extracted array. The bias reference is 6.6 um against the unit source's
sixteen 7 um fingers, so a unit carries 17 times IREF (6% more than before), which centres the density in its
window. VCAS is fed with 80 uA, which keeps it 20 mV below VDDL at ss_hot rather than 40 mV, and lowers the
stack's compliance there from 0.720 to 0.686 V.

Output-stage scratch runs of bias, pa_array and package with ideal 125 ps gate pulses (35 ps edges) and 0.4 pF
more on each drain read:

================  =====================  ==============  ===============  =============
Corner            Peak density, dBm/MHz  Rejection, dBc  Lowest drain, V  Compliance, V
================  =====================  ==============  ===============  =============
tt                -46.47                 -47.53          0.776            0.634
ss_hot            -47.25                 -48.36          0.686            0.686
ss_cold           -47.27                 -48.63          0.679            0.520
ff_cold           -45.93                 -47.12          0.875            0.717
ff, 1.08 V, 85 C  -46.53                 -46.20          0.672            0.649
================  =====================  ==============  ===============  =============

The compliance is the drain voltage at which a unit's current is 1% below its value at 1.2 V on the drain, from a
DC sweep of one pa_unit with the bias. It is set by the slope of the output current more than by a knee. Bench
pulser now measures it in every run (section Compliance in the run). Note that ss_hot keeps no headroom in these runs, because VCAS
cannot rise above VDDL there and sits at 1.040 V during the pulses. A wider source (80 um instead of 56 um a half
stack) would lower the compliance by another 50 mV at the cost of area and gate capacitance on VBN.

Whole circuit
-------------

The CI run of commit 7dcbd45 (pulser, extracted array) reads:

==========  ======================  ==============  ==================  ==================
Corner      Peak density, dBm/MHz   Rejection, dBc  Drain headroom, V   Device voltage, V
==========  ======================  ==============  ==================  ==================
tt          -46.02                  -47.75          0.105               1.2002
ss_hot      -47.34                  -50.13          -0.047              1.0801
ss_cold     -47.22                  -48.98          0.102               1.0801
ff_cold     -45.62                  -46.10          0.116               1.3202
==========  ======================  ==============  ==================  ==================

The peak density lies at least 1.66 dB inside both of its limits at every corner. At ss_hot the lowest drain
reaches 0.639 V, 47 mV under the compliance, so the drain headroom row stays open. The device voltage at
ff_cold is set by the on-die VDDD rail, which rises 0.22 mV above the 1.32 V supply about 2.5 ns after each
launch. The supply itself sits at the limit there, so any bounce of VSSD against VDDD reads over it.

The rail peaks over three feeds of the banks, each a whole pulser run at ff_cold:

============================================  =============================
Feed                                          Highest rail
============================================  =============================
VDDL and VDDD through 3 ohm                   VDDL 1.3282 V (first line)
VDDL through 8 ohm, VDDD through 5 ohm        VDDD 1.32025 V
VDDL and VDDD through 8 ohm                   VDDD 1.32022 V
============================================  =============================

The first row was run with the first cut's delay line, the others with the reworked line.

Third attempt on the headroom: the cascode
------------------------------------------

With the drains at 0.639 V at ss_hot the stack was 47 mV short. Scratch DC sweeps of one unit with the bias (not
committed; the drain voltage at which the current falls 1% below its value at 1.2 V) showed that the cascode's
overdrive, not the source, sets the compliance: at ss_hot it read 0.670 V with the 24 um cascode, 0.633 V with
an 80 um source, 0.575 V with a 36 um cascode and 0.543 V with a 48 um one. A wider cascode adds drain
diffusion, which in scratch output-stage runs with ideal gate pulses lowered the peak density by 0.9 dB and the
centre by 45 MHz at ss_hot (36 um), so the unit current rises with it.

The first cut of the fix was a 36 um cascode with a 6.0 um bias reference (about 19 times IREF). Its pulser
runs on the extracted array (commit f1ea72f, ``signoff sim signoff/uwb_pulser.toml pulser --corner C --samples
0``) met the headroom everywhere (0.052 V at ss_hot, 0.151 V at ss_cold) with the peak density 1.7 dB inside its
limits, but the centre fell by 45 to 50 MHz, to 3.819 GHz at tt, and the CI run of commit 645c890 found the
segments at ss_cold 15.44 ps narrower than a stage (row segment_width, 15 ps): the larger mid node slows the
turn-on of the unit current.

The design now takes the middle: a 30 um cascode (3.75 um fingers), a 6.3 um bias reference (about 18 times
IREF), a 2.52 um 40 uA mirror and a 3.75 um reference cascode, one finger of the unit's. The compliance reads:

==========  ==============  ====================================
Corner      Compliance, V   Unit current at 1.2 V on the drain
==========  ==============  ====================================
tt          0.624           1.833 mA
ss_hot      0.624           1.781 mA
ss_cold     0.494           1.788 mA
ff_cold     0.722           1.911 mA
ff_hot_low  0.627           1.833 mA
==========  ==============  ====================================

These are the DC sweeps, from which bench pulser took its compliance until it measured its own. At code 12
without mismatch,
line_mismatch reads segment widths of +8.66, -9.34, -14.10 and +14.10 ps at tt, ss_hot, ss_cold and ff_cold
(``signoff sim signoff/uwb_pulser.toml line_mismatch --corner C --samples 0``, commit 3a332a3). Whole pulser
runs on the extracted array of the 30 um cascode (``signoff sim signoff/uwb_pulser.toml pulser --corner C
--samples 0``, commit 3a332a3, one corner a run):

==========  ==============  ==============  ===========  ===============  ==================  =============
Corner      Peak, dBm/MHz   Rejection, dBc  Centre, GHz  Lowest drain, V  Drain headroom, V   Power, mW
==========  ==============  ==============  ===========  ===============  ==================  =============
tt          -45.74          -47.48          3.841        0.758            0.134               0.817
ss_hot      -47.20          -49.94          3.852        0.645            0.021               0.599
ss_cold     -47.06          -48.89          3.851        0.627            0.133               0.588
ff_cold     -45.42          -46.25          3.912        0.855            0.133               1.022
==========  ==============  ==============  ===========  ===============  ==================  =============

The drain headroom is met at every corner, 21 mV at ss_hot, and the peak density lies at least 1.8 dB inside
both of its limits. The centre frequency sits 41 MHz above its lower limit at tt, 20 MHz more than with the 36 um
cascode, and the segment widths keep 0.9 ps inside their row at ss_cold and ff_cold.

Compliance in the run
---------------------

The pulser and untrimmed benches measure the compliance in every run, at the run's corner, on a replica of the
bias and one unit with its switch on. The generator deck holds the replica apart from the generator, on its own
bench supply at VDD and its own 100 uA reference through 1 Mohm. Its drain falls from 1.25 to 0.25 V between
50 ns and 1.45 us, and the post script takes the highest drain voltage below 1.2 V at which the unit's current is
1% below its value at 1.2 V (stack_compliance_v). A change of the unit or the bias therefore moves the figure, and
a corner outside the four of the specification has one.

A DC sweep of the replica after the transient converged in 5 s at tt (a scratch deck, the untrimmed deck cut to
45 ns), but d_cosim does not run cal_sar a second time in one ngspice session, and signoff voids the run on the
messages that it then prints. The ramp charges the unit's nodes, which takes about 0.3 uA off the current near
the knee at tt, so it reads the compliance 1.4 mV above the DC sweep (0.6251 V in the untrimmed run below against
0.6237 V). The error lowers the headroom, which is the safe side.

The runs of commit 5b1f350 (``signoff sim signoff/uwb_pulser.toml BENCH --corner C --samples 0``, two runs side
by side) read:

=================  =============  ===================  =====================  =================
Run                Compliance, V  Compliance table, V  Unit current at 1.2 V  Drain headroom, V
=================  =============  ===================  =====================  =================
untrimmed, tt      0.6251         0.624                1.824 mA               0.1327
pulser, ff_cold    0.7237         0.722                1.903 mA               0.1315
=================  =============  ===================  =====================  =================

The pulser at ff_cold also read 1.4207 V of device voltage, as before, and 1.7669 V of drain junction over VSSP.
