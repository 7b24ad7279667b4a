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

The model bench at every corner (``make model-tables`` at commit 24c90cf, on the line with the
4 um reset pMOS of the note on the reset of the delay line, runs model_tt, model_ss_hot, model_ss_cold and
model_ff_cold) reads:

=========  ===========  ================  ===========  ====
Corner     Model, dBc   Transistors, dBc  Difference   Code
=========  ===========  ================  ===========  ====
tt         -47.09       -48.05            0.97 dB      14
ss_hot     -49.30       -49.66            0.35 dB      3
ss_cold    -49.52       -49.13            0.40 dB      4
ff_cold    -46.40       -46.38            0.03 dB      23
=========  ===========  ================  ===========  ====

The specification holds the model to 2 dB at tt only; the other corners are records. Their tables under
``model/corners`` and the figures in ``model/records/corners.txt`` are from these runs. On the line with the
1.5 um reset pMOS (commit ef33d34) the same bench read 0.10, 0.44, 1.18 and 0.12 dB, and attempt 2 had read
5.31 dB at ss_hot, 2.40 dB at ss_cold and 0.23 dB at ff_cold. The model's centre still lies 37 to 56 MHz above
the transistors' at every corner.

Agreement over mismatch
-----------------------

The bench ``generator_mismatch`` runs the circuit of the pulser bench, from the supply ramp through the search
of cal_sar in d_cosim to two pulses after CAL_DONE, so every mismatch sample settles on its own code. It lives
in ``signoff/transistor_yield/transistor_yield.toml``, outside the files that CI runs, and its two rows are
stretch rows, one over the samples and one at the nominal point. The nominal row is there because signoff runs
the nominal point beside the samples only for a bench that has a row without samples. ``make
transistor-yield`` runs the bench over 30 fixed-seed samples at tt, reads each sample's block errors, drives
the model with them, and writes ``model/records/transistor_yield.txt``. A sample whose run or reading fails is
listed as failed and counts as missing -35 dBc and as missing the 2 dB agreement.

The three PAs' drain pairs are joined inside the top level, and the current in a drain bond wire carries the
drain capacitance's current as well. The bench therefore sums the channel current (``ids``) of the 18
cascodes on each PA drain, found in the array's extraction by their gate on VCAS. The PSP model reports ``ids``
in the forward direction that it takes from the bias, so a cascode extracted with source and drain swapped also
reads a positive current, and every term adds. The taps are read at VDD/2, the segment edges at half of each
segment's plateau as in the line bench, and each group's current as the median through the middle half of its
segment on its own PA's drain, where no other group conducts. Both emitted launches are read and averaged.

Each sample's errors are taken against the nominal run in the form that the model reads:

================  ============================================================================================
Error             Measured as
================  ============================================================================================
stage k, 1 to 10  tap k less tap k-1, over the nominal stage k scaled to the sample's code by the model's
                  delay table, less one
stage 0           tap 0 from the launch edge, against the nominal tap 0 moved by the change of one mean stage
                  between the codes, over the mean stage at the sample's code
start, stop       the segment's start from tap k-1 and its stop from tap k, less the nominal offsets, in ps
unit              the group's current over its nominal current, less one, given to every unit of the group
================  ============================================================================================

The model holds its segment offsets for every code, so the edge errors are not scaled. The model is then run
twice on each sample with the parameter files of ``model/corners/tt``, once with its own search and once held
at the code that the transistors chose, and each run goes through the package deck of the model bench.

Before the record is trusted, the script checks the reading. In the model bench's unit run at code 15
(``make transistor-yield`` repeats it, with the drain probes and the channel currents saved side by side), the
channel currents read the group plateaus 0.74% below the probes on average (-1.86 to +1.42%) and the segment
edges earlier by 7.6 ps at the start and 15.5 ps at the stop, which is the drain capacitance charging through
the 20 ohm probes. The nominal generator run reads its group currents 2.27% below ``blocks.txt`` (-3.71 to
+1.88%), its start offsets 0.8 ps and its stop offsets 8.5 ps below, and its mean stage 0.22% below the model's
stage at code 15 with its emission scale. Between the two launches of the nominal run the errors read 0.03%
a stage, 0.04 ps an edge and 0.23% a unit, which is the floor of the reading. Every sample is measured against
the nominal run of the same bench, so the offsets between the benches cancel.

The full record (``make transistor-yield JOBS=6``, run ``build/signoff/transistor_yield``, commit c4832c3 with
documents edited beside it, 72 minutes on six cores) reads:

========================================  ==========================  ===============================
Figure                                    Transistors                 Model, each sample's errors
========================================  ==========================  ===============================
Samples at or below -35 dBc               26 of 30                    26 of 30 (the same four miss)
Median rejection                          -38.35 dBc                  -38.45 dBc
Worst rejection                           -32.81 dBc (sample 28)      -32.49 dBc (sample 28)
Model less transistors                                                -1.10 to +2.23 dB, 29 of 30
                                                                      within 2 dB (sample 12 at
                                                                      +2.23 dB), median 0.44 dB apart
Codes                                     12 to 15 (nominal 14)       own search on another code in 6
Peak density                              -46.11 to -45.58 dBm/MHz
Centre                                    3.800 to 3.940 GHz (sigma
                                          38 MHz), nominal 3.857
Bandwidth                                 1.618 to 1.667 GHz
Errors read, median of the samples        stage 0.73%, edge 1.82 ps,
                                          unit 0.64%
========================================  ==========================  ===============================

A positive difference means that the model reads the worse rejection. Held at the transistors' code, the model
agrees within 2 dB in the same 29 samples. The nominal run reads -48.01 dBc and the model -47.09 dBc on it.

The model therefore follows the transistors over mismatch when it is given their errors, but its own yield
record (``make model-yield``: 196 of 200 draws at or below -35 dBc, median -40.45 dBc) does not, because it
draws from the line and ratio benches' sigmas (0.56% a stage, 1.53 ps an edge, 0.32% a unit), which lie below
what the whole generator shows (0.73%, 1.82 ps and 0.64%). The datasheet quotes the transistor record for yield
and gives the model's record beside it with that difference. Sample 18 calibrated to a centre of 3.8004 GHz,
0.4 MHz inside the limit, which the centre-margin work must widen.

Bench gap
---------

The detector trials of the model bench first drove the D and CLK inverters (sg13g2_inv_1 then inv_4) from
ideal PWL sources with no series resistance, unlike the bench's other decks. Each source now feeds its inverter
through 50 ohm (commit c201e5e), and the runs above were made with it.
