Ring of the P lines past their rails
====================================

The P lines, drains, antenna and VDDD of the pulser were read at ss_hot and ff_cold, the corners of the lowest
drain and of the highest device voltage. The runs were the bench's own decks with a wrdata line added for the
P lines, both drains, the antenna, VDDD, VSSD, VSSP, VBN and VCAS (extracted array, one run a corner), first
for the 36 um cascode (commit f1ea72f) and again for the 30 um cascode of the design (commit 3a332a3), which
read alike. The table gives the second. Times are from the first launch after CAL_DONE.

What the waveforms show
-----------------------

==========================  ==========================  ==========================
Waveform                    ss_hot                      ff_cold
==========================  ==========================  ==========================
P widths at VDD/2           117 to 127 ps (P10 least)   129 to 134 ps
P high level                1.130 V (P1) to 1.030 V     1.371 V (P1) to 1.304 V
                            (P10)                       (P10)
On-die VDDD - VSSD          sags from 1.080 to 1.042 V  sags from 1.320 to 1.259 V
                            over the burst              over the burst
Drains against VSSP         0.648 to 1.40 V             0.859 to 1.77 V
Antenna peak                0.547 V                     0.673 V
VBN kick over the burst     5 mV                        9 mV
==========================  ==========================  ==========================

The antenna pulse has the expected shape: a small injecting lobe, the main cycles and a symmetric tail, with no
ring after the burst. The drains swing about the supply as push-pull halves, and stay above the compliance
(0.624 V at ss_hot). The VDDD bank sags over the burst and recovers over about 10 ns, so the later P lines are
lower, and at ss_hot P10 is 10 ps narrower than P1.

The untrimmed run at ff_cold (code 15, the deck of the CI run of commit d8038c2 with the same wrdata line) reads
segments of 107 to 109 ps, a centre of 4.72 GHz as its figures say, drains from 0.895 to 1.80 V over VSSP, an
antenna peak of 0.628 V, and the same overshoot of P1 (1.383 V against ground, 1.3745 V over VSSD). The array
bench's P pulses and drain currents at ff_cold (its CI run) show each group's current turn on with a short
spike as the mid node charges, settle flat for the 0.5 ns pulse and fall with the gate; the P lines there are
driven through 50 ohm and stay within the supply.

Failure
-------

At ff_cold every P line overshoots its rail on its edges. P1 reached 1.375 V over the on-die VSSD as it fell (36
um cascode; 1.3745 V in the CI run of commit d8038c2), and P5 1.347 V. That voltage stands across the output
nMOS of the tap gate, 55 mV above the 1.32 V that an lv device may hold. Bench pulser read only the PA devices
and the on-die rails, and gave 1.3202 V, set by the VDDD rail. The ring is on the edge, where the large output
devices' gate-drain capacitance couples the fast input edge of the last driver stage into the line, and the
neighbouring P tracks couple about 100 fF to it.

Fix
---

The bench now reads the output devices of every tap gate, P against VSSD and VDDD against P, in the pulser and
the untrimmed runs, and names the line. The ring itself is not mended: a slower input edge of the last driver
stage or a smaller output device would change the segment edges, which set the line rejection, and the rows
device_voltage and untrimmed_device_voltage stand open at ff_cold with their figures in ``signoff/pending``.

The overshoot belongs to the driver itself. In the tap-gate harness of ``benches/tap_gates.py`` at ff_cold (ideal
taps, VDDD from an ideal 1.32 V source through 0.2 ohm, schematic array), every line reached 1.371 to 1.375 V and
dipped to -0.044 V. Two changes to the last stages were tried in that harness and did not bring the lines within
1.32 V: an rppd of about 35 ohm in series with the output stage's gates gave 1.357 to 1.360 V, and a fourth stage
of 50 / 25 um instead of 90 / 45 um gave 1.362 to 1.365 V. Both also slow the segment edges. These are scratch
runs of that harness, not recorded attempts on the row.
