PA array and bias
=================

Each PA unit is a stack of three sg13_lv_nmos devices from VSSP to its drain: a current source with its gate on
VBN, a switch driven by its tap gate, and a cascode with its gate on VCAS. One unit carries a quarter of the main
pulse amplitude. pa_array holds three PAs of six groups, 54 units in all, and ten dummy units held off around
them. Group j of PA k is driven by P(2k-2+j) and holds 1, 3, 5, 5, 3 and 1 units for j = 1 to 6. Odd pulses pull
the OUTP drain of their PA, even pulses its OUTN drain, so each PA's six group currents can be measured apart.
The bias mirrors IREF into every unit and derives the starving voltages of the delay line from it.

Units
-----

==========  =====================  ===================================================================
Device      W / L, fingers         Reason
==========  =====================  ===================================================================
M1 source   112 / 0.7 um, 16       about 0.35% current sigma; 7 um fingers copy the bias reference
M2 switch   96 / 0.13 um, 16       about 50 mV drop with 1.08 V on its gate
M3 cascode  48 / 0.25 um, 16       27 fF on the drain, so each drain pad carries about 0.8 pF
==========  =====================  ===================================================================

The source is larger than the 40 um2 that the unit-current budget asks for. The extra area buys margin on the
ratio row, and it adds about 25 pF of gate capacitance to VBN, which slows the start-up of the bias a little.

Inner nets and names
--------------------

The units of pa_array are named xpa<k>_group<j>_unit<u>, with u from 1 to the group size, and the dummies
xdummy1 to xdummy10. Inside a unit, tail is the net between source and switch and mid the net between switch and
cascode. In a bench that places the array as xarray, the mid net of the first unit of PA 2, group 4 is
v(xarray.xpa2_group4_unit1.mid).

Bias
----

IREF is 100 uA from the bench, into a one-finger copy of the unit stack on VSSP whose source gate is VBN, so every
unit carries 16 times IREF. A 75 ohm resistor separates the IREF pad net from VBN, which carries 60 pF to VSSP
besides about 50 pF of unit gates. A second mirror device sinks 40 uA from the pMOS diode that sets VSTP (2 / 0.5
um on VDDL), and a copy of that pMOS feeds the nMOS diode that sets VSTN (1 / 0.5 um on VSSL). Each of VSTP and
VSTN has 3 pF to its own rail. VCAS is a cascode-like diode on a wider diode, fed with 40 uA from VSTP, with 6 pF
to VSSP. The start-up times are given in the note on the start-up of the bias.

Figures
-------

The unit current, the bias current and the ratio come from the ratio bench (`signoff sim
signoff/uwb_pulser.toml ratio --corner tt`, with 30 mismatch samples for the ratio). The compliance, the lowest
drain-to-VSSP voltage at which a unit's current is 1% below its value at 1.2 V on the drain, and the gate charge
come from standalone runs of one unit with the bias.

================================================  ==========================================
Figure                                            Value
================================================  ==========================================
Unit current, tt                                  1.656 mA (30 samples: sigma 0.021 mA)
Bias supply current with IREF, tt                 0.181 mA (0.22 mW)
Ratio error, 30 samples at tt                     mean +0.07%, sigma 0.36%, -1.01% to +1.15%
Ratio error sigma of one PA, 30 samples           0.22% to 0.26%                            
Compliance, tt / ss_hot / ss_cold / ff_cold       0.65 / 0.67 / 0.55 / 0.71 V
Gate charge over swing at G, per unit, tt         98 fF rising, 93 fF falling
VBN / VCAS, tt                                    0.495 / 1.122 V
VBN / VCAS, ss_hot                                0.549 / 1.039 V
================================================  ==========================================

Note that the compliance is set by the slope of the output current more than by a knee. At ss_hot the current at
0.6 V on the drain is 1.3% below its value at 1.2 V. With ideal 125 ps gate pulses and the package, the lowest
drain at ss_hot came to 0.62 V, so the 9-unit segments lose about 1% of their current at their deepest point.
