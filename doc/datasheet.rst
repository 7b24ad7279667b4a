thalobe_uwb_pulser datasheet
============================

thalobe_uwb_pulser is an impulse-radio UWB pulse generator in IHP SG13G2 for a wearable patch chip. Each rising
edge of LAUNCH emits one pulse centred near 3.9 GHz, in the 3.1 to 4.8 GHz band, at a pulse rate of 10 MHz. The
pulse is built by pulse injection: three copies of a 2-cycle main pulse, each shifted by one carrier period, are
summed with an opposite 1-cycle injecting pulse at a quarter of the main amplitude. The sum has ten segments of
125 ps weighted 1, 3, 6, 8, 9, 9, 8, 6, 3 and 1, and its spectrum has a null near a third of the carrier, which
keeps the 0.96 to 1.61 GHz side band more than 35 dB below the peak density.

A ten-stage current-starved delay line times the segments. Its stage delay is trimmed by a 5-bit capacitor bank,
and a successive-approximation search sets the code at start-up by comparing tap 10 with a reference edge that
arrives 1.25 ns after LAUNCH. Ten tap gates turn the taps into the pulses P1 to P10, which switch 54 cascoded
current-source units in three push-pull PAs. The PA drains drive the primary of an off-chip balun, whose
secondary loads a 50 ohm antenna.

Block diagram
-------------

::

                     TRIM[4:0] (cal_sar, or the override pins)
                          |
    LAUNCH --buf--> delay_line (10 delay cells, 10 tap gates) --P1..P10--> pa_array (54 units) --OUTP/OUTN--> balun --> 50 ohm
                          | tap 10                                           ^ VBN, VCAS
                          v                                                  |
    REF --replica--> phase_detector --EARLY--> cal_sar            bias <-- IREF (also starves the delay cells)
                                                  | PULSE_EN to the tap gates, CAL_EN to the detector, CAL_DONE out

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - delay_line
     - Launch buffer, launch stage and ten delay cells on VDDL, each a starved pull-down read by one restoring
       inverter, with a 5-bit cap_cmim trim bank; ten tap gates on VDDD, each an AND of tap k, the inverse of
       tap k-1 and PULSE_EN, followed by a five-stage driver of its P line
   * - pa_array
     - 54 units in common centroid (drawn), grouped 1, 3, 6, 8, 9, 9, 8, 6, 3, 1 over the ten lines; odd
       segments drive OUTP, even segments OUTN
   * - bias
     - Cascode mirror from IREF for the unit currents (VBN, VCAS) and the starving currents of the line
       (VSTP, VSTN)
   * - phase_detector
     - StrongARM latch with CAL_EN gating, reading tap 10 against the replica-delayed REF
   * - cal_sar
     - Start-up trim search in SystemVerilog, with the override pins for production

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level and timing
   * - LAUNCH
     - input
     - CMOS, 0 to VDD; each rising edge emits one pulse and clocks cal_sar; 10 MHz, 50 % duty, edges of 50 ps or
       less into the pad
   * - REF
     - input
     - CMOS reference edge 1.25 ns after each LAUNCH rising edge, needed until CAL_DONE rises; its timing sets the
       calibrated stage delay
   * - IREF
     - input
     - 100 uA sunk into the bias from a reference source of 1 Mohm or more
   * - RSTN
     - input
     - Active-low reset of cal_sar; release it after the supply has settled, and the search starts. The code
       holds for the supply at which the search ran: pulse RSTN low to search again after the supply changes
   * - OVERRIDE_EN, OVERRIDE[4:0]
     - input
     - CMOS; with OVERRIDE_EN high the trim code is OVERRIDE[4:0] and no search runs (an unfinished search
       restarts when OVERRIDE_EN falls)
   * - CAL_DONE
     - output
     - High once the search has set the trim code; pulses are emitted from then on, or while OVERRIDE_EN is high
   * - OUTP, OUTN
     - output
     - PA drains, open drain into the balun primary, whose centre tap is on VDD; each swings about 0.55 V
       either side of the supply
   * - VDDL, VSSL
     - supply
     - Delay line, bias and detector, 1.2 V
   * - VDDD, VSSD
     - supply
     - Tap gates and cal_sar, 1.2 V
   * - VSSP
     - supply
     - PA ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (VDDL, VDDD, balun centre tap)
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -20 to 85 C
   * - Pulse rate
     - 10 MHz
   * - IREF
     - 100 uA
   * - Load
     - balun of turns ratio 2.4 (secondary over half-primary), Q of 8, 50 ohm antenna, through the bond wires
       and pads of the package model
   * - Devices
     - sg13_lv MOS, cap_cmim, rppd

Results
-------

.. list-table:: Results (CI run of commit a411b90 unless stated; tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -20 C, ff_cold 1.32 V -20 C)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run and source
   * - Side-band rejection, 0.96 to 1.61 GHz
     - at most -35 dBc
     - -48.01
     - -49.29
     - -48.23
     - -46.36
     - pulser, extracted array
   * - Peak density
     - -49 to -43 dBm/MHz
     - -45.78
     - -47.35
     - -47.28
     - -45.43
     - pulser, extracted array
   * - Centre frequency
     - 3.8 to 4.2 GHz
     - 3.858
     - 3.878
     - 3.881
     - 3.919
     - pulser, extracted array
   * - -10 dB bandwidth
     - at least 1 GHz
     - 1.637
     - 1.628
     - 1.646
     - 1.660
     - pulser, extracted array
   * - Margin to the FCC indoor mask
     - at least 0 dB
     - 2.81
     - 4.91
     - 4.70
     - 3.82
     - pulser, extracted array
   * - Average power
     - at most 1.2 mW at tt
     - 0.811
     - 0.594
     - 0.582
     - 1.011
     - pulser, extracted array
   * - Supply energy per pulse
     - 50 pJ at tt, stretch goal
     - 81.1 (goal missed)
     - 59.4
     - 58.2
     - 101.1
     - pulser, extracted array
   * - Calibrated code (best code)
     - within 1 code
     - 14 (14)
     - 3 (3)
     - 4 (4)
     - 24 (24)
     - calibration, schematic
   * - LAUNCH cycles to CAL_DONE
     - at most 32
     - 21
     - 21
     - 21
     - 21
     - calibration, schematic
   * - Trim step at the code
     - at most 3.3%
     - 2.57%
     - 2.99%
     - 3.07%
     - 1.97%
     - calibration, schematic
   * - Drain headroom over the stack's compliance
     - at least 0 V
     - 0.132
     - 0.021
     - 0.130
     - 0.132
     - pulser, extracted array, compliance measured in the run
   * - Highest device voltage
     - at most 1.32 V
     - 1.305
     - 1.186
     - 1.192
     - 1.420 (unmet)
     - pulser, extracted array
   * - Highest device voltage against the kit's safe operating area
     - at most 1.6 V
     - 1.305
     - 1.186
     - 1.192
     - 1.420
     - pulser, extracted array
   * - Drain junction over VSSP
     - no limit
     - 1.600
     - 1.399
     - 1.413
     - 1.767
     - pulser, extracted array
   * - Centre frequency untrimmed, code 14
     - reported
     - 3.853
     - 2.891
     - 2.963
     - 4.734
     - untrimmed, extracted array
   * - Highest device voltage untrimmed
     - at most 1.32 V (1.6 V)
     - 1.268
     - 1.155
     - 1.175
     - 1.386 (unmet at 1.32 V)
     - untrimmed, extracted array
   * - Segment width less a stage
     - within 15 ps
     - +8.32
     - -9.85
     - -14.73
     - +13.94
     - line_mismatch, code 10, extracted array
   * - Odd against even segment width
     - within 1 ps
     - 0.47
     - 0.53
     - 0.52
     - 0.41
     - line_mismatch, code 10, extracted array
   * - Weight error of the array
     - within 1%
     - -1.27% (unmet)
     - +0.51%
     - -0.64%
     - -1.80% (unmet)
     - array, extracted array, bias schematic
   * - Injecting-to-main ratio error, 3 sigma
     - within 3%
     - -0.96% to +0.96%
     -
     -
     -
     - ratio, 30 samples, extracted array
   * - Line rejection over mismatch, each sample
     - at most -35 dBc
     - -45.2 to -30.2, 10 of 30 miss
     -
     -
     -
     - line_mismatch, 30 samples, extracted array
   * - Model against transistors, rejection
     - at most 2 dB at tt
     - 0.97
     - 0.35
     - 0.40
     - 0.03
     - model; tt from CI, others from make model-tables
   * - Calibration logic: bench failures, unknown outputs after reset
     - 0 and 0
     - 0, 0
     -
     -
     -
     - logic and logic_reset, Icarus
   * - Routed cal_sar: worst slack, violations
     - at least 0 ns, 0
     - 0.131 ns, 0
     -
     -
     -
     - flow, slow and fast corners, 5% derate

The PA array is simulated from its extraction (merged fingers, capacitance only) and every other block from its
schematic with estimated wire loads; signoff counts every figure as a schematic figure because only the array
is drawn. The mismatch rows come from 30 fixed-seed samples at tt. Average power is specified at tt only, and
the other corners are given for information. The model's figures at ss_hot, ss_cold and ff_cold come from its
runs in ``make model-tables`` (commit 24c90cf).

.. image:: plots/density.png

.. image:: plots/pulse.png

Trim search
-----------

After RSTN rises, cal_sar waits 16 LAUNCH cycles for the bias to settle, and then tries one bit a cycle from the
most significant. Each trial launches the line at the code under test, and the phase detector, enabled by CAL_EN,
reports whether tap 10 arrived before the reference edge (EARLY). An early tap keeps the bit, since more bank
capacitance slows the line. The search ends after five decisions (21 cycles from reset), or at a time-out of 32
cycles from reset, and CAL_DONE rises. PULSE_EN stays low until then, so no pulse is emitted during the search. The calibrated code is within one
code of the best code at every corner, and the steps of the ten-stage delay are under 3.3 % of it.

The search sets the code for the supply at which it runs. The stage delay follows VDDL, so a supply that moves
after the search moves the centre frequency, as the untrimmed rows of the results show for a held code (there
with process and temperature moving as well). Run the search again, by pulsing RSTN low with OVERRIDE_EN low,
after the supply changes: CAL_DONE falls, no pulse is emitted until it rises again, and REF is needed until then.

.. image:: plots/trim.png

Override
--------

With OVERRIDE_EN high, the trim code is OVERRIDE[4:0] and pulses are emitted at once. Use it in production test
to set a stored code, or to measure the delay line at a chosen code. An override that arrives while the search
runs clears it, and the search restarts from reset's state when OVERRIDE_EN falls. After CAL_DONE, OVERRIDE_EN
selects between the override code and the stored code. The untrimmed rows of the results hold the code that the search
picks at tt (14) at every corner, and show the centre-frequency drift of an untrimmed part.

Power
-----

The average power over one 100 ns period, from 10 ns before the first launch after CAL_DONE, drawn from the
board supply through each pin (bench pulser, CI run of commit a411b90, read by ``doc/plots.py``), in mW:

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VDDL (delay line, bias, detector)
     - 0.212
     - 0.152
     - 0.147
     - 0.292
   * - VDDD (tap gates, cal_sar)
     - 0.300
     - 0.220
     - 0.219
     - 0.376
   * - PA drains (balun centre tap)
     - 0.184
     - 0.117
     - 0.111
     - 0.217
   * - IREF and the rest
     - 0.116
     - 0.105
     - 0.105
     - 0.126
   * - Total
     - 0.811
     - 0.594
     - 0.582
     - 1.011

The specification limits the average power to 1.2 mW at tt. The largest share is VDDD's, which charges the P
lines, each loaded with about 0.9 pF of switch gates.

Layout
------

The PA unit array is drawn (54 units and a ring of dummies in common centroid, 183 by 231 um) and passes the
kit's DRC and LVS in sign-off. The other blocks are schematics.

.. image:: pa_array_layout.png

Model
-----

A real-number SystemVerilog model of the generator (``model/``) takes its parameters from block runs at the
corner that it models: the delay of each trim code from a sweep of the line, the detector's offset and resolve
delays from trials of the detector alone, the drain capacitance from an AC run of the array, and each
segment's current shape from a run of the line, tap gates and array. Its drain currents go through the same
package model as the transistors'. The model bench compares it with the transistors, held at the model's code,
on the side-band rejection.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, dBc
     - Transistors, dBc
     - Difference
     - Code
   * - tt
     - -47.09
     - -48.05
     - 0.97 dB
     - 14
   * - ss_hot
     - -49.30
     - -49.66
     - 0.35 dB
     - 3
   * - ss_cold
     - -49.52
     - -49.13
     - 0.40 dB
     - 4
   * - ff_cold
     - -46.40
     - -46.38
     - 0.03 dB
     - 23

These are the model bench's runs of ``make model-tables`` (commit 24c90cf); the specification holds the model
to 2 dB at tt. The model's centre frequency lies 37 to 56 MHz above the transistors', because the line slows
more while it emits than the model takes from its own run.

The model carries two records that are too long for CI. ``make model-calibration`` runs the trim search at
65 reference delays with each corner's delay table, and none of the 260 searches ends more than one code from
the best code or takes more than 32 cycles (``model/records/calibration.csv``). ``make model-yield`` draws
200 parts at tt with the stage, segment-edge and unit sigmas that the line and ratio benches read over their 30
mismatch samples (0.56% a stage, 1.53 ps an edge, 0.32% a unit): 196 of them (98%) meet -35 dBc, with a median
of -40.45 dBc and a worst draw of -34.53 dBc (``model/records/yield.txt``, commit c4832c3).

Yield over mismatch
-------------------

Quote this record for the yield. ``make transistor-yield`` runs the whole generator at tt over 30 fixed-seed
mismatch samples, from the supply ramp through each sample's own search to two emitted pulses, on transistors
with the extracted array (``model/records/transistor_yield.txt``, commit c4832c3):

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples at tt
   * - Rejection at or below -35 dBc
     - 26 of 30 (87%)
   * - Rejection, median and worst
     - -38.35 dBc, -32.81 dBc
   * - Peak density
     - -46.11 to -45.58 dBm/MHz
   * - Centre frequency
     - 3.800 to 3.940 GHz, sigma 38 MHz
   * - -10 dB bandwidth
     - 1.618 to 1.667 GHz
   * - Calibrated code
     - 12 to 15

The model, driven by each sample's measured stage, edge and group errors, reads the same four samples past
-35 dBc and agrees within 2 dB in 29 of 30 samples (2.23 dB in the last). Its own yield record above is more
optimistic than the transistors because the sigmas that it draws lie below the errors that the whole generator
shows (0.73% a stage, 1.82 ps an edge, 0.64% a unit, medians of the samples).

Known limits
------------

- The density in the results is the pulse rate times one pulse's energy spectral density per MHz, as the
  specification defines it. An unmodulated 10 MHz pulse train puts its power into lines 10 MHz apart, which read
  about 10 dB higher in a 1 MHz resolution bandwidth. A spectrum analyser sees that unless the pulse position or
  polarity is dithered.
- The pads carry no ESD protection in the package model, and the drawn core has none.
- Every static CMOS stage of the tap gates rings past its rails on its edges by the Miller charge of its input
  edge. At ff_cold (1.32 V) that puts up to 1.42 V across devices whose limit is 1.32 V, ringing included, so
  the device-voltage rows are unmet there. Every probed device stays 0.18 V inside the 1.6 V that the kit's lv
  model cards give for Vgs, Vgd and Vds. The PA drains reach 1.77 V over VSSP at ff_cold. The kit lists 1.6 V
  for Vdb too, but gives the same entry to its hv devices, whose Vds may reach 3.0 V, so no row holds the
  drain junction.
- The segment edges are mismatch-limited: 4 of 30 mismatch samples of the whole generator at tt read above
  -35 dBc (section Yield over mismatch), and with ideal segments at the edges where the unit currents switch
  10 of 30 samples do (row line_rejection).
- One mismatch sample at tt calibrated to a centre of 3.800 GHz, at the specification's lower limit.
- The unit charge of the PA array varies with the number of units that a pulse switches, by up to 1.8 % at
  ff_cold against a limit of 1 % (row weight_error).
- Only the PA array is drawn; every other block is simulated from its schematic with estimated wire loads.
