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

The bench read the output devices of every tap gate, P against VSSD and VDDD against P, in the pulser and the
untrimmed runs, and named the line (commit d47d2f4); it now reads every device of those gates (the last section).
The ring is not mended: the three attempts below and the analysis after them show that no static CMOS stage on a
rail at 1.32 V holds its devices within 1.32 V, and the rows device_voltage and untrimmed_device_voltage stay
unmet at ff_cold with their figures in ``signoff/pending``.

The overshoot belongs to the driver itself, and to every stage before it. In the tap-gate harness of
``benches/tap_gates.py`` at ff_cold (ideal taps with 25 ps ramps, VDDD from an ideal 1.32 V source through 0.2
ohm, schematic array), with every node of the gate of P5 saved, every line reached 1.371 to 1.375 V and dipped to
-0.044 V, and each stage's output rang past the rails: y4 to 1.374 V, y1 to 1.390 V, the AND's output x to 1.408
V and -0.109 V, and its series node n1 to 0.143 V below VSSD, which puts 1.463 V across the gate and source of the
AND's B input device (MXNB). The supply charge of the ten gates over one burst was 43.8 pC.

Attempts
--------

Three changes to the output stage were run in that harness (scratch decks made by editing the tap gate's netlist
in the harness's deck; none is committed). Line is the highest P line over VSSD; output stage is the highest
Vgs, Vgd or Vds of its devices; the widths are the harness's segment width against a stage and the P edges.

.. list-table::
   :header-rows: 1

   * - Change
     - Line
     - Output stage
     - Width
     - P rise / fall
     - Supply charge
   * - None (the design)
     - 1.3751 V
     - 1.3751 V
     - +16.0 ps
     - 25.0 / 19.5 ps
     - 43.8 pC
   * - 1. Slower gate edge: about 35 ohm rppd into the output stage's gates (a fourth stage of 50 / 25 um
       instead of 90 / 45 um gave 1.3649 V on the line and 1.3706 V on the output stage)
     - 1.3596 V
     - 1.3596 V
     - +14.3 ps
     - 37.6 / 31.2 ps
     - 43.5 pC
   * - 2. Make before break: the output devices' gates split so that the device that turns on leads (fourth
       stage 40 / 6 um for the nMOS gate, 24 / 36 um for the pMOS gate)
     - 1.3371 V
     - 1.3823 V
     - +6.9 ps
     - 41.2 / 32.0 ps
     - 59.5 pC
   * - 3. Stacked output: 400 / 200 um devices under cascodes whose gates sit on VSSD and VDDD, fourth stage
       doubled
     - 1.3645 V
     - 1.3741 V
     - +6.5 ps
     - 32.9 / 27.4 ps
     - 67.4 pC

The first slows the edge that couples into the line, and takes off 15 mV for 12 ps of P edge, while the fourth
stage's nMOS, ahead of the resistor, held 1.377 V. The second lets
the device that turns on lead, so that the other still holds the line, and takes off 38 mV from the line, but the
gate of each output device now rings instead (the nMOS's gate 1.38 V over its source), and the overlap costs 36%
more supply charge. The third keeps the line's swing off the switching devices, but the node between each pair
of devices rings past the rail in the same way (the pMOS cascode's source 1.374 V over its gate). In all three
the AND's input device still held 1.463 V.

Analysis
--------

A static CMOS stage overshoots its rail when its input edge couples charge through the gate-drain capacitance of
its own devices faster than the device that holds the output can return it. The overshoot is about C_gd
(dV_in/dt) R_on, and since C_gd grows and R_on falls with the device's width, the product does not depend on the
stage's size: only a slower input edge lowers it. The design's stages overshoot by 40 to 90 mV at ff_cold, and
the series node of the AND by 143 mV. The limit of 1.32 V is the top of the supply range, so at ff_cold a device
may overshoot only by the sag of its on-die rail at that moment (a few mV). That needs input edges about ten
times slower, near 250 ps, which is two stages of the line: the segment edges would then be set by the drivers'
slopes and their mismatch, not by the taps. So the rows device_voltage and untrimmed_device_voltage are out of
reach for static CMOS on a rail at the top of the supply range; a driver rail held below 1.32 V by an on-die
regulator would meet them, and is not in the architecture. The rows stay unmet at ff_cold, with their figures
in ``signoff/pending``.

Bench
-----

Since this note, the pulser and untrimmed benches read every device of each line's tap gate (its inputs, the
AND, the four driver stages and the output stage), not only its output devices, and name the line, the device
and the voltage that set the figure. They do not read the delay cells, the phase detector, the bias, the dummy
tap gates of taps 0 and 10, the reference path or the logic, whose stages ring in the same way.

With that reading, bench pulser at ff_cold (commit 5d41fd2, run alone) gave 1.4207 V, set by the AND of the gate
of P4, whose output x dips 0.10 V below VSSD while its EN device's gate sits at the supply, and bench untrimmed at
ff_cold gave 1.3858 V, set by the first driver stage of the gate of P1. Their other figures were those of the CI
run of commit d8038c2.
