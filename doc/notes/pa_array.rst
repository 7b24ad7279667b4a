PA array and bias
=================

Each PA unit is a stack of three sg13_lv_nmos devices from VSSP to its drain: a current source with its gate on
VBN, a switch driven by its tap gate, and a cascode with its gate on VCAS. One unit carries a quarter of the main
pulse amplitude. pa_array holds three PAs of six groups, 54 units in all, and 23 dummy units held off around
them. Group j of PA k is driven by P(2k-2+j) and holds 1, 3, 5, 5, 3 and 1 units for j = 1 to 6. Odd pulses pull
the OUTP drain of their PA, even pulses its OUTN drain, so each PA's six group currents can be measured apart.
The bias mirrors IREF into every unit and derives the starving voltages of the delay line from it.

Units
-----

==========  =====================  ===================================================================
Device      W / L, fingers         Reason
==========  =====================  ===================================================================
M1 source   112 / 0.7 um, 16       about 0.35% current sigma; 7 um fingers copy the bias reference
M2 switch   48 / 0.13 um, 8        about 50 mV drop with 1.08 V on its gate
M3 cascode  60 / 0.25 um, 16       3.75 um fingers: its overdrive sets the compliance (0.624 V at ss_hot,
                                   against 0.670 V with 3 um fingers)
==========  =====================  ===================================================================

The source is larger than the 40 um2 that the unit-current budget asks for. The extra area buys margin on the
ratio row, and it adds about 25 pF of gate capacitance to VBN, which slows the start-up of the bias a little.

Inner nets and names
--------------------

The units of pa_array are named xpa<k>_group<j>_unit<u>, with u from 1 to the group size, and the dummies
xdummy1 to xdummy23. Inside a unit, tail is the net between source and switch and mid the net between switch and
cascode. In a bench that places the array as xarray, the mid net of the first unit of PA 2, group 4 is
v(xarray.xpa2_group4_unit1.mid).

Bias
----

IREF is 100 uA from the bench, into a 6.3 / 0.7 um copy of the unit's source on VSSP whose gate is VBN, so every
unit (sixteen 7 um fingers) carries about 18 times IREF. A 75 ohm resistor separates the IREF pad net from VBN, which
carries 60 pF to VSSP besides about 50 pF of unit gates. A second mirror device (2.52 / 0.7 um) sinks 40 uA from
the pMOS diode that sets VSTP (8 / 0.5 um on VDDL), and a copy of that pMOS feeds the nMOS diode that sets VSTN
(1 / 0.5 um on VSSL). The pMOS devices are 8 um wide so that the copy stays saturated at ss_hot. Each of VSTP and
VSTN has 3 pF to its own rail. VCAS is a cascode-like diode on a wider diode, fed with 80 uA from VSTP, which keeps
it 20 mV below VDDL at ss_hot, with 6 pF to VSSP. The start-up times are given in the note on the start-up of the
bias.

Figures
-------

The unit current and the bias current come from the ratio bench on the extracted array without mismatch
(``signoff sim signoff/uwb_pulser.toml ratio --corner tt --samples 0``, commit 3a332a3), the ratio error from the
30 samples of the CI run of commit d8038c2, and the compliance (the lowest drain-to-VSSP voltage at which a
unit's current is 1% below its value at 1.2 V on the drain) from DC sweeps of one unit with the bias (the note on
the output stage).

================================================  ==========================================
Figure                                            Value
================================================  ==========================================
Unit current, tt                                  1.844 mA
Bias supply current with IREF, tt                 0.188 mA
Ratio error, 30 samples at tt                     -0.96% to +0.96%, 3 sigma
Compliance, tt / ss_hot / ss_cold / ff_cold       0.624 / 0.624 / 0.494 / 0.722 V
================================================  ==========================================

Note that the compliance is set by the slope of the output current more than by a knee. In the pulser run of
commit 3a332a3 at ss_hot the lowest drain came to 0.645 V, 21 mV above the compliance.

Layout
------

The array is drawn by ``layout/pa_array.py``, a KLayout script that places the kit's own PCells (sg13_lv_nmos
and ptap1) and writes ``build/gds/pa_array.gds``. You build it with ``make layout`` (``make all`` does it too),
and ``make picture`` renders ``doc/pa_array_layout.png`` from it.

.. image:: ../pa_array_layout.png

Every half stack is one 10 x 17.75 um cell. The source device sits at the bottom over a substrate tie rail, and the
switch and the cascode sit side by side above it. The devices are the schematic's: 56 / 0.7 um in 8 fingers,
24 / 0.13 um in 4 and 30 / 0.25 um in 8. The 108 half stacks fill nine rows of twelve. A dummy half stack closes
each row at both ends, and a full dummy row lies above and below, so every active half stack has the same
neighbours. The 46 dummies are ordinary half stacks with the switch gate and the drain on VSSP, which is why the
schematic holds 23 dummy units. The 36 gate-load devices (48 / 0.13 um, 8 fingers) stand in two rows of 18 below
the array. The whole block is 183 x 230.8 um.

Placement
~~~~~~~~~

Half stack A of every unit is placed at a site of the 9 x 12 array, and half stack B at the site mirrored
through the array centre. The centroid of every group, every PA and every pulse line is therefore the array
centre, and a linear gradient in any direction cancels in each of them. The units are taken PA by PA in turn,
and each PA's groups are spread along its sequence, so every row holds units of all three PAs. The script checks
the group sizes and the centroids each time it runs and prints the worst offset (zero sites).

Routing
~~~~~~~

Each row carries the same set of horizontal tracks across its full width:

===================  ==================================================  ==========================
Net                  Track                                               Joined at
===================  ==================================================  ==========================
P1 to P10            over the source devices, 0.24 um wide at 0.5 um     Metal4 trunks, left side
                     pitch, alternately on Metal3 and Metal5
VSSP (dummies)       Metal3, 1 um above P10                              Metal2 trunk, right side
OUTP1 to OUTN3       Metal5 over the switches and cascodes, 0.4 um       TopMetal1 trunks, right
                     wide at 0.9 um pitch, in the order OUTP1, OUTP2,    side
                     OUTP3, a VSSP shield, OUTN3, OUTN2, OUTN1
VBN, VCAS            Metal1 over the gate contacts                       Metal2 trunks, left side
VSSP (ties)          Metal1 rail over the ptap1 strip                    Metal2 trunk, right side
===================  ==================================================  ==========================

Every pulse line therefore sees the same wire in every array row and in both load rows, and every drain the same
wire in every array row, whatever units a row holds. A switch gate reaches its track by a Metal2 stub, and a
cascode drain reaches its track by a Metal3 stub from its Metal2 strap. The tail and mid nets stay inside the
cell on Metal2. The two metals of the pulse tracks swap from one row to the next, so that odd and even lines
carry the same load. The drain order is mirrored about the shield, so that the joined OUTP and OUTN see the same
wire and lie next to each other only across the shield.

A first cut had all pulse tracks on Metal3 at 0.26 um spacing and the drains on Metal4 in the order OUTP1, OUTN1,
OUTP2 and so on. It read about 300 fF from each pulse line to the next one, and 181 fF between OUTP1 and OUTN1.
A second cut with OUTP on Metal4 and OUTN on Metal5 between them left 178 fF between the joined OUTP and OUTN and
put 52 fF more on OUTP than on OUTN.

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/pa_array.toml`` finds no DRC violation in the kit's KLayout deck and matches the layout to
``spice/pa_array.spice`` with 498 devices and 19 ports. Density and antenna rules are not run on this block.
The planted fault ``tests/faults/pa_unit_drain_swapped.patch`` takes one OUTN1 half stack to OUTP1, and LVS
reports it.

The capacitances below are the sums of every extracted capacitor on each net in ``build/extracted/pa_array.spice``
from ``signoff extract signoff/pa_array.toml pa_array`` (Magic, capacitance only, 6198 fF of wiring in all), for
the 10 x 17.75 um cell. The joined drains are OUTP1 to OUTP3 and OUTN1 to OUTN3 taken together, as the top level
joins them, so that the capacitance between drains of one side drops out.

==================  ==============  ============================================================
Net                 Total (fF)      Largest part
==================  ==============  ============================================================
P1, P2              220, 235        to the track two slots away (96 to 97 fF) and to VSSP
P3 to P8            295 to 304      to the tracks two slots away on both sides (96 to 104 fF)
P9, P10             242, 239        as P1 and P2
OUTP1, OUTN1        277, 272        to OUTP2 or OUTN2 (135 and 139 fF)
OUTP2 to OUTN3      388 to 392      to the neighbouring drains, and for OUTP3 and OUTN3 to the
                                    shield (149 and 150 fF)
OUTP joined         498             76 fF of it to OUTN
OUTN joined         475             76 fF of it to OUTP
VBN                 1542            to VSSP (1075 fF), mostly the gate bars over the rails
VCAS                580             to VSSP (376 fF)
==================  ==============  ============================================================

Note that the joined drains carry about 0.5 pF each on top of the device junctions, where the budget prices
0.2 pF at 1.3 dB of both peak density and rejection at n = 1.5. At the ratio of 2.4 that the package now uses, the
transfer no longer falls with drain capacitance (the note on the output stage).

The whole-circuit benches simulate the extraction through ``layout/merge_fingers.py``, which merges the 3,368
extracted fingers into 470 devices, sums the capacitors between each pair of nets, grounds couplings under 0.1 fF
on both of their nets (2% of the capacitance), and names the mid and tail nets of one half stack in each group by
their schematic paths for the device-voltage probes. ``signoff/pa_array.toml`` and ``signoff/uwb_pulser.toml``
give it as the cell's extracted netlist, and signoff's LVS and extraction checks hold it to the schematic. The outer pulse lines (P1, P2, P9, P10) are about
60 fF lighter than the inner ones, because they have a neighbouring pulse track on one side only. A pulse line
also couples about 100 fF to the line two slots away, which fires 250 ps later.

Array bench
~~~~~~~~~~~

The array bench (``benches/array.sp``) places the bias and the array, holds the six drains at the supply and
drives every pulse line in turn with one 0.5 ns pulse through 50 ohm, from 2 us on and 200 ns apart. It integrates each group's
drain charge over its pulse and compares it with the weights 1, 3, 5, 5, 3 and 1 after a least-squares fit of the
unit charge. The row weight_error holds the signed worst error of the 18 groups within 1%. The bench also prints
shared_pulse_spread_pct, the spread of the charge per unit among the groups of different PAs that one pulse
drives, which is set by the array alone.

``signoff run signoff/pa_array.toml`` gave these figures on the extracted array of the 30 um cascode, with the
bias simulated from its schematic (the spec check took about 70 s for the four corners):

==========  ====================  ===========================
Corner      weight_error_pct      shared_pulse_spread_pct
==========  ====================  ===========================
tt          -1.27                 0.30
ss_hot      +0.51                 0.35
ss_cold     -0.64                 0.30
ff_cold     -1.80                 0.26
==========  ====================  ===========================

The charge per unit rises with the number of units that a pulse switches at once: 1, 3, 6, 8, 9, 9, 8, 6, 3 and
1 units for P1 to P10. At ff_cold the groups of PA 1 read -1.8% on P1 and +1.1% on P6, and those of PA 3 +0.7% on
P5 and -1.5% on P10, while groups of different PAs on one pulse agree within 0.26%. On the schematic at tt, VBN
rose by 0.9 mV during a one-unit pulse and by 6.5 mV during a nine-unit pulse. The row misses on the schematic as
well (-1.42% at tt with the first cut of the bias), and it stands in ``signoff/pending``. With 2 ns pulses the
error was -1.91% on the schematic and -1.94% on the first-cut extracted array at tt, so the layout adds little
to it.

Why the kick, and what it would take


Between pulses a unit's switch is off and its source device sits in deep triode with no drain voltage. When the
switch closes, the tail rises to the source device's saturation voltage, and the channel charge that its gate
holds falls by about a third of Cox W L times its overdrive. That charge lands on VBN. Per unit of current the
error is then about (2/3) N Cox W L / C(VBN) for N units switched, whatever the overdrive: it is set by the
source area, which the unit-current sigma fixes, against all the capacitance on VBN. A decoupling capacitor
takes the error down; the price is the settling of VBN at start-up, whose last part is an exponential of time
constant C(VBN) / gm of the 6 um reference device at 100 uA.

Three attempts, each a scratch copy of the array bench's run deck at ff_cold (its worst corner) on the
extracted array of the 36 um cascode (whose weight error was the same as the 30 um one's within 0.03%), with an
ideal capacitor added from VBN to VSSP and the first pulse moved to 5 us. The start-up of VBN came from scratch
decks of the bias of that cut (6.0 um reference) and the schematic array alone, with the supply and IREF
ramped from 10 to 210 ns, and VBN counted as settled when within 1 mV of its value at 8 us. In those start-up
decks the added capacitance was drawn as a 13,000 um2 MOS capacitor (sg13_lv_nmos units of 10 x 1 um, about
150 pF at 0.5 V), and the charger as described below. None of these decks is committed.

==============================================  ================  ======================================
Bias                                            weight_error_pct  VBN settled (ff_cold / ss_cold / tt)
==============================================  ================  ======================================
60 pF of cap_cmim (the design)                  -1.81             0.92 / 1.32 / 0.98 us
60 pF and 100 pF more                           -0.70             not run; between the rows
60 pF and 150 pF more                           +0.52             2.28 / 2.41 / 2.65 us; with a start-up
                                                                  charger 2.04 / 2.19 / 2.43 us
==============================================  ================  ======================================

The first pulse of these runs came at 5 us, so that VBN had settled; at 2 us the second row read -1.10%. The
start-up charger was an nMOS follower from VDDL into VBN, cut off by a detector on VBN once VBN passed a
threshold; it saves only 0.2 us, because the slow part is the final exponential. With 150 pF more, VBN settles
after cal_sar's first decision (16 cycles after reset, about 1.9 us in the whole-circuit runs), and VSTN follows
VBN, so the search would trim a line that is still moving. Meeting the row needs either a later first decision
(WAIT_CYCLES of 24 or more, which lengthens every whole-circuit run past the CI time) or a larger reference
current than the 100 uA that the bench gives, and the row stays open.
