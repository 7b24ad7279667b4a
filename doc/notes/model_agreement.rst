Model agreement
===============

The real-number model under ``model/`` takes the delay per code from a sweep of the line, the detector's
offset and resolve delays from trials of the detector alone, the capacitance of each drain from an AC run of
the array, and the line's slow-down while emitting from a run of the generator in its package. A run of the
line, tap gates and array with the drains on the supply gives each group's unit current, the segment edges,
and each segment's current shape. The model's drain currents then go through the package model onto 50 ohm,
as the transistors' do.

PA model
--------

Each of the ten segments (pulse line k and its groups in the three PAs) replays its own measured current at
the model's edge times, i_k(t) = I_k s_k(t - t_k). I_k is the sum of the segment's group currents, and s_k is
the segment's current over I_k, one point a picosecond from the rise of pulse line k and then from its fall.
The odd segments share the joined OUTP and the even ones OUTN, and within one drain they overlap only at the
hand-over edges, so each joined drain is cut into turns. A segment owns its drain from the rise of its pulse
line to the rise of the next line on that drain, and the last two segments keep 1.5 ns of tail. Each shape
therefore holds what the neighbouring groups' switching does to that segment (through the shared VBN and VCAS
and the ground return), while the timing still comes from the model's line.

The testbench writes the drain currents at every change. Every segment steps on its own grid from its own
edges, and a fixed 1 ps grid moved each edge by up to a picosecond, which is enough to move the rejection by
more than 1 dB.

Attempts
--------

Every figure below is from the model bench at tt (``signoff sim signoff/uwb_pulser.toml model --corner tt
--samples 0``), with the transistors held at the model's code 15, where they read -47.45 dBc in every run.
The specification allows 2 dB. Each run is named by its output folder under ``build/signoff``.

=======  ==============================================  ===========  ===========  ==========  ====================
Attempt  PA model                                        Model, dBc   Difference   Centre,     Run
                                                                                   GHz
=======  ==============================================  ===========  ===========  ==========  ====================
1        Straight ramps, no drain capacitance            -49.73       2.28         not read    first run of the
                                                                                               bench
2        Mean measured edge shapes, drain capacitance,   -51.76       4.31         3.889       model_tt (2b429f2)
         line launched four times, line slow-down
3        Per-segment current tables                      -48.14       0.69         3.890       model_a2
4        As 3, currents written at every change          -47.35       0.10         3.892       model_a3
=======  ==============================================  ===========  ===========  ==========  ====================

Attempt 1 read a peak density of -49.3 dBm/MHz against the transistors' -45.7. Three causes were found
before attempt 2, and all three are in the model now:

- The array's drain capacitance (1.10 pF on each joined drain) shapes the package transfer. Without it the
  model read 3.6 dB less peak density and 2.3 dB less rejection than the transistors.
- A line launched from rest runs about 7% slower than one that has launched before (ten-stage delay at code
  16, 1.362 ns on the first launch and 1.268 ns on the fourth, against 1.272 ns in the sweep), because the
  floating plates of the bank's open switches start at the supply. The unit run launches four times and
  reads the last.
- While the generator emits, its line runs slower than in the sweep. A run of the line in its package with
  PULSE_EN raised reads 1.3% slower at code 15.

Attempt 2 gave every group the same mean edge shape. The drain currents of the unit run, put through the same
package deck, read -48.66 dBc, and the mean shapes lost the way each segment's current moves when the other
groups switch. A tail of 400 ps on the falling shape and the measured stage-to-stage profile of the line each
moved the model by under 1 dB.

Attempt 3 replays each segment's own shape. Its 0.69 dB was partly the sampling grid: the model half of the
bench, replayed on the unit run of model_a2 with the delay table of model_tt (the two differ by 0.03% in the
ten-stage delay at code 15), read -49.43 dBc on the 1 ps grid. Written at every change, both tables read
-47.35 dBc (scratch replays of that unit run).

Attempt 4 (model_a3) reads -47.35 dBc against the transistors' -47.45 dBc, a difference of 0.10 dB, and the
peak density agrees within 0.06 dB (-45.68 against -45.74 dBm/MHz). The steps of the model's delay table read
7.88% at most against the mean of their neighbours. With the planted fault of half a bank unit, the same bench
on a patched copy reads a step uniformity of 242% and a difference of 1.40 dB (model -46.84, transistors
-48.23 dBc).

Open
----

The model's centre frequency lies 54 MHz (1.4%) above the transistors'. The run of the line in its
package reads a slow-down of 1.3% while emitting, whereas the transistors' centre suggests about 2.4%. With
the slow-down set to 2.4% the model reads 3.852 GHz and -47.82 dBc (scratch replay of model_a2's unit run), so
the line's timing while emitting is the next term to bring in, from the transistors' own taps.

The model bench at every corner (``make model-tables``, commit ef33d34, with the model's delay table split
into its own bench, runs model_tt, model_ss_hot, model_ss_cold and model_ff_cold) reads:

=========  ===========  ================  ===========  ====
Corner     Model, dBc   Transistors, dBc  Difference   Code
=========  ===========  ================  ===========  ====
tt         -47.35       -47.45            0.10 dB      15
ss_hot     -50.85       -50.41            0.44 dB      4
ss_cold    -50.75       -49.57            1.18 dB      5
ff_cold    -46.35       -46.23            0.12 dB      24
=========  ===========  ================  ===========  ====

The specification holds the model to 2 dB at tt only; the other corners are records. Their tables under
``model/corners`` and the figures in ``model/records/corners.txt`` are from these runs. At the other corners
attempt 2 had read 5.31 dB at ss_hot, 2.40 dB at ss_cold and 0.23 dB at ff_cold.

Bench gap
---------

The detector trials of the model bench drive the D and CLK inverters (sg13g2_inv_1 then inv_4) from ideal PWL
sources with no series resistance, unlike the bench's other decks, which feed LAUNCH through 50 ohm and the
control pins through 1 kohm and a kit buffer. The inverters make the edges that reach the detector, so the
edges are real, but the rule of a real source impedance is not met there. It stands in ``signoff/pending`` until
the deck gains the resistors and the model bench is run again.
