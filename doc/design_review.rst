Design review
=============

The plan of the generator was reviewed before design work by reviewers who worked concrete cases through it.
A second set of cases, found by reading the plan and the specification, came later. The cases T1 to T11 come
from the review of the first transistor cut and of the revised plan that followed it, and V1 to V6 and U1 to U5
from the review of the built specification and of the plan after it. This table keeps every
finding, its failing case, how severe it is, the fix, and the test or run that covers it. Where the covering run
is not built yet, the table says so, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector compared tap 10 through the launch and tap 10 buffers with a bare reference edge, so the
       search shortened every tap by a tenth of both buffer delays and the centre moved above 4.2 GHz.
     - High
     - REF passes through copies of the launch buffer, the launch stage and the tap 10 buffer, each with the
       load that its original sees. The detector conditions D and CLK through identical gates.
     - Bench calibration prints the ten-stage delay at the chosen code; row centre_frequency at every corner.
   * - R2
     - The balun ratio was inverted and the drain swing left out the bond wire, so the swing came out near
       twice the budget.
     - High
     - n is secondary over half-primary turns (1.5), chosen with two bond wires a drain pad from the drain
       impedance at 4 GHz; the reasons are in the package model.
     - Bench pulser prints drain_headroom_v; project row drain_headroom at every corner.
   * - R3
     - At ff and 1.32 V the idle drain rises well above the supply, so a rule of 1.32 V across any two
       terminals could not hold.
     - High
     - The rule is per device: Vgs, Vgd and Vds within 1.32 V, ringing included.
     - Bench pulser prints device_vmax_v over the ramp and the pulses; project row device_voltage at every
       corner.
   * - R4
     - At ss and 1.08 V the ring of a 9-unit step through the bond wire pulls the drain below the stack's
       compliance, and the 9-unit segments lose current.
     - High
     - Ratio, bond wires and switch edge chosen together; two wires a drain pad and four on VSSP.
     - Project row drain_headroom at ss_hot and ss_cold; row rejection.
   * - R5
     - Plain inverters spread about 2:1 over the corners, which needs a trim step near 4.6% and puts the
       centre outside 3.8 to 4.2 GHz.
     - High
     - The delay cells are starved from IREF, and the bank gives a step under 3.3%. The search ends on the
       short-tap side.
     - Bench calibration prints trim_step_pct (at the chosen code) and trim_step_min_pct; project rows trim_step and
       trim_monotonic; row centre_frequency at every corner.
   * - R6
     - A unit sigma of 1% reaches 3% ratio error at 3 sigma, and short source devices add the kit's length
       error.
     - High
     - Source device 112 um by 0.7 um (WL 78 um2), about 0.35% unit sigma.
     - Row ratio_error, 30 samples.
   * - R7
     - The rejection allocations, taken with mismatch, reached -36 dBc at 99%, with no line for the tap gates.
     - High
     - One Monte Carlo budget with all terms (the error budget document), and a mismatch bench of the line and
       tap gates at the calibrated code (case S1).
     - The error budget document; bench line_mismatch (its row is unmet and listed, see S1).
   * - R8
     - The model's current waveform lacked the package, and a signed delta would pass a 6 dB error.
     - Medium
     - Both go through the package model, and the figure is the absolute difference.
     - Row model_agreement; the model is not built yet.
   * - R9
     - One enable drove both the tap gates and the detector, so the search ended at code 0 or 31.
     - Medium
     - Separate PULSE_EN and CAL_EN.
     - Bench calibration; the cal_sar tests.
   * - R10
     - Clocked by REF, the logic registered the previous decision.
     - Medium
     - EARLY is sampled on the falling edge of the clock, 50 ns after the decision.
     - Bench calibration; a cal_sar test runs a copy that samples on the rising edge and must fail.
   * - R11
     - The tap drivers shared the line's rail and sagged it during emission, which moved the centre.
     - Medium
     - Separate supply and ground pads for the line, the drivers and the PA, each with on-chip decoupling, and
       the chip fed through the package's supply bond wires.
     - Bench pulser at every corner.
   * - R12
     - Two long whole-circuit runs at four corners far exceeded the CI time.
     - Medium
     - Whole-circuit runs end two pulses after CAL_DONE and run the search at reltol 1e-3 (the emitted pulses
       at the project's 1e-4); the code sweep uses the generator without package and without the PA array.
       A CI run of the previous commit timed out on pulser, untrimmed and calibration (30 minutes each) before
       these changes.
     - The CI log: clean-clone runs of ``.ci/run`` took 20 and 23 minutes on 8 cores, 1195 s and 1345 s of
       them in the spec check.
   * - S1
     - No bench sees mismatch of the delay line and tap gates, so a line with 2% stage sigma could pass every
       row while missing -35 dBc.
     - High
     - Bench line_mismatch: the line, its tap gates and their PA gate loads at the calibrated code, with fixed
       seeds, and the rejection of ideal segment currents at the measured edges. Project row line_rejection
       holds it to -35 dBc in each of 30 samples.
     - Bench line_mismatch, 30 samples at tt. The row is unmet (24 of 30 samples miss, -42.1 to -27.0 dBc,
       the tap gates dominate) and stands in ``signoff/pending``; the attempts are in the note on line
       mismatch.
   * - S2
     - The search could start before the bias that starves the line has settled, and end five codes short.
     - High
     - cal_sar waits 16 cycles after reset before its first trial, and the search still ends by cycle 21 of
       the 32 allowed. The calibration bench releases reset as the supply ramp ends.
     - Bench calibration at every corner (rows calibration_error and calibration_cycles); the cal_sar tests.
   * - S3
     - Override during the search left a false stored code, which took effect with PULSE_EN high when the
       override was released.
     - High
     - An unfinished search is held in its initial state while override_en is high; on release PULSE_EN drops
       and the search runs in full.
     - The cal_sar tests (override before, during and after the search, over all 32 targets).
   * - S4
     - The highest device voltage was printed, but no row held it, so an overstressed output stage could be
       signed off.
     - High
     - A binding project row holds device_vmax_v to 1.32 V at every corner.
     - Project row device_voltage, bench pulser.
   * - T1
     - Each starved node was read on its slow ramp by three small inverters, the next stage and two tap gates.
       Line mismatch at tt: 24 of 30 samples missed -35 dBc, with a stage sigma near 1.3%.
     - High
     - The delay cell is one starved pull-down read once by its restoring inverter, whose tap alone feeds the
       next cell, both tap gates and the tap 10 buffer. The starving stack is two 80/0.5 um devices. Every tap
       gate device is split into instances against the kit's per-instance length error.
     - Bench line_mismatch, 30 samples at tt, row line_rejection; it prints stage_sigma_pct and edge_sigma_ps.
   * - T2
     - The P pulses were 57 to 73 ps wider than a stage, so the current segments overlapped, and the pulser read
       -35.6 dBc at ss_cold and a 3.742 GHz centre at ss_hot.
     - High
     - The tap gate ends its pulse on a sharp A inverter, and five driver stages at a fanout near 2.2 keep the
       P edges short at ss_hot. MXPA and MAN set the unit-current width, not the P width, to a stage.
     - Project row segment_width (line_mismatch, every corner); rows rejection and centre_frequency (pulser, every
       corner).
   * - T3
     - The search ended on code 31 at ff_cold with the taps 0.4% short, and on code 6 at ss.
     - Medium
     - The switch of the cell is 40 um, so the stack and not the switch sets the current, and the restoring
       inverter trips high. The bank is sized so that the search ends a few codes inside it at every corner.
     - Bench calibration at every corner (rows calibration_error, trim_step, trim_monotonic); the crossing runs
       in the note on crossings.
   * - T4
     - The peak density sat 0.6 dB above -49 dBm/MHz at tt and ss_hot, and the drain headroom was 52 mV at
       ss_cold, with no room for extraction.
     - Medium
     - Balun ratio 2.4, two pads of two wires on each drain, VCAS fed with 80 uA, and a 30 um unit cascode with
       a unit current of about 18 times IREF, which keeps the drains above the stack's compliance at ss_hot;
       the note on the output stage gives the runs.
     - Rows peak_density and drain_headroom (pulser on the extracted array, every corner).
   * - T5
     - device_voltage read 1.3198 V at ff_cold, and the bench did not say which device or voltage set it.
     - Medium
     - The pulser prints the device and the voltage, or the rail, that sets device_vmax_v.
     - Row device_voltage (pulser, every corner); the run log names the device.
   * - T6
     - The untrimmed run reached 1.34 V on a PA device at ss_cold, and no row held it.
     - Medium
     - Project row untrimmed_device_voltage holds the override state at every corner.
     - Row untrimmed_device_voltage (bench untrimmed).
   * - T7
     - Bench line_mismatch placed ideal currents at the P edges, so it could not see the overlap or the switches'
       own timing.
     - Medium
     - The bench places the PA array on the P lines and reads the segment edges from the six drain currents.
     - Bench line_mismatch prints line_rejection_dbc, drain_rejection_dbc and the edge and width figures.
   * - T8
     - Odd segments all have one sign, so odd segments 15 ps wider than even ones read -27.5 dBc, while the width
       allocation was run only as a uniform overlap.
     - High
     - Every tap rises on launch and odd and even tap gates are one design with equal tap loads. The budget
       carries the odd against even width term.
     - Project row odd_even_width (line_mismatch, every corner); the error budget document. A planted fault
       (even tap wire loads typed as 50 fF) must fail that row.
   * - T9
     - The budget held -36.4 dBc at 99% only with the taps on scale, while the search ends up to 4% short.
     - Medium
     - The budget runs at 4% short with 0.5 ps an independent edge.
     - The error budget document.
   * - T10
     - Extraction adds drain capacitance, which lowers the 4 GHz transfer and not the 1.3 GHz one, and the budget
       had no term for it.
     - High
     - The balun ratio was chosen where the transfer no longer falls with drain capacitance (2.4), and the budget
       carries a 0.5 dB package term.
     - Rows rejection and peak_density on the extracted array at every corner; the error budget document.
   * - T11
     - The tap drivers' burst rang the on-die VDDD above the supply after the pulse at ff_cold, and the device
       voltage figure read PA devices only.
     - Medium
     - Each supply bank is fed through an rppd past critical damping, and device_vmax_v includes the on-die rail
       peaks.
     - Row device_voltage at ff_cold; the run log prints each rail's peak.
   * - T12
     - Found in this cut: the extracted array has 3,368 finger devices and 5,300 coupling capacitors, and with
       every tap-gate device split into instances the whole-circuit runs stopped at signoff's 30-minute limit.
     - Medium
     - The extraction's fingers are merged and its couplings under 0.1 fF grounded (layout/merge_fingers.py,
       checked by signoff's LVS as the cell's extracted netlist), and the last three driver stages of the tap
       gate are single devices. The cost is in line mismatch (3 of 30 samples missed before, 9 after).
     - The CI run time; row line_rejection.
   * - T13
     - Found in this cut: the charge per unit rises with the number of units that a pulse switches, 2.9% from
       one unit to nine at ff_cold (weight_error -1.80%), because each source device hands gate charge to VBN
       as it leaves triode.
     - Medium
     - None yet. The error scales as the switched gate area over the capacitance on VBN; 150 pF more meets the
       row (+0.52%) but lets VBN settle only after the search's first decision. The row stays open, with its
       attempts in the note on the PA array.
     - Row weight_error of pa_array (array bench, every corner).
   * - T14
     - Found in this cut: with the 24 um cascode the lowest drain at ss_hot sat 47 mV under the stack's
       compliance.
     - Medium
     - A 30 um cascode, whose overdrive sets the compliance, with 5% more unit current for the density that its
       drain diffusion costs. A 36 um cascode met the headroom with more room but cost 50 MHz of centre and
       narrowed the segments at ss_cold past the 15 ps of row segment_width (CI run of commit 645c890).
     - Rows drain_headroom, peak_density, centre_frequency and segment_width (pulser and line_mismatch on the
       extracted array, every corner).
   * - T15
     - Found in this cut, by reading the P lines of the pulser at ff_cold: each P line rings past its driver's
       rails on its edges, and P1 reached 1.375 V over the on-die VSSD as it fell, which the output nMOS of its
       tap gate holds as Vds. The bench read PA devices and rails only, and gave 1.3202 V.
     - High
     - The bench now reads every device of each line's tap gate, and names the line, the device and the voltage.
       Three attempts on the output stage (slower gate edge, make before break, stacked output with fixed-gate
       cascodes) took the line to 1.337 to 1.365 V in the tap-gate harness, but moved the overshoot to other
       nodes, and every earlier stage of the gate rings past the rails as well. A static CMOS stage overshoots by
       about C_gd (dV_in/dt) R_on whatever its size, and the limit is the top of the supply, so the rows are out of
       reach without a driver rail below 1.32 V (note on the ring of the P lines), and stay unmet at ff_cold.
     - Rows device_voltage and untrimmed_device_voltage (pulser and untrimmed, every corner); the run log names
       the line and the device.
   * - T16
     - Found while building the model: a line launched from rest runs about 7% slower than one that has launched
       before (ten-stage delay at code 16, 1.362 ns on the first launch and 1.268 ns on the fourth, against
       1.272 ns in the calibration sweep), because the floating plates of the bank's open switches start at the
       supply. Bench line_mismatch launches once from rest, so its code 12 stands for a slower line than the
       generator's, which launches every 100 ns.
     - Medium
     - The model bench's unit run launches four times and reads the last. Bench line_mismatch is unchanged in
       this cut: it still reads the segments of a first launch, at a code that gives the calibrated stage on
       that launch.
     - Model bench (unit run); note on model agreement.
   * - T17
     - The first real-number model gave every PA group the same edge shapes and switched the groups
       independently. At tt it read -51.76 dBc against the transistors' -47.45 dBc at the same code, a
       difference of 4.31 dB against the specification's 2 dB: in the transistors each segment's current moves
       when the other groups switch, through the shared VBN and VCAS and the ground return. Its drain currents
       were also written on a 1 ps grid, which moved the rejection by more than 1 dB.
     - High
     - The PA model replays each segment's own current shape, cut from the model bench's run of the line, tap
       gates and array, at the model's edge times, and the currents are written at every change.
     - Row model_agreement (bench model, tt); note on model agreement.
   * - T18
     - The first constraints of cal_sar bounded the paths from the asynchronous pins (reset and override) at 5 ns,
       and OpenSTA took the output's 10 ns budget off that bound, so the flow read -5.83 ns of slack. With pins on
       all four edges the clock pin sat beside the power ring's via stack, and the router took 89 s to clear one
       spacing marker.
     - Low
     - Separate bounds: 10 ns from those pins to a flop's clear and 15 ns to an output. Pins on the top and bottom
       edges only (routing in 9 s).
     - Rows logic_slack and logic_violations (bench flow); note on the physical design of cal_sar.
   * - V1
     - The model's yield record (196 of 200 draws at or below -35 dBc at 1.53 ps edges) was more optimistic than
       the ideal pulse at the same sigmas (15% of draws past -35 dBc), and had never been set against the whole
       generator over mismatch on transistors.
     - High
     - A record of the whole generator at tt over 30 fixed-seed mismatch samples, each calibrating itself, and the
       model driven by each sample's measured stage, edge and group errors beside it. The datasheet quotes the
       transistor record for yield until the model agrees within 2 dB in every sample.
     - ``make transistor-yield`` (bench generator_mismatch, ``model/records/transistor_yield.txt``); note on model
       agreement.
   * - V3
     - drain_headroom took the stack's compliance from a table of earlier DC sweeps keyed by corner, so it did not
       follow a change of the unit stack, and a corner missing from the table had no figure.
     - Medium
     - The pulser and untrimmed decks hold a replica of the bias and one PA unit on their own bench supply and
       reference, whose drain is swept in the same transient, and the post script reads the compliance from it
       (stack_compliance_v). A DC sweep after the transient would start cal_sar's co-simulation a second time.
     - Row drain_headroom (pulser, every corner); figure stack_compliance_v.
   * - V5
     - How far the extraction of the array moves each figure was not measured.
     - Medium
     - The pulser on the schematic array at tt and ss_hot beside the same runs on the extracted array (README,
       Results).
     - Runs ``signoff sim ... pulser --schematic`` at tt and ss_hot, outside CI.
   * - V6
     - The 1.32 V device rows are unmet at ff_cold by the Miller ring of every static stage of the tap gates, and
       nothing held the devices to the kit's safe operating area.
     - Medium
     - device_voltage and untrimmed_device_voltage name the records of their three attempts as out of reach.
       Rows device_soa and untrimmed_device_soa hold Vgs, Vgd and Vds of every probed device to the 1.6 V of the
       kit's lv model cards at every corner.
     - Rows device_voltage, untrimmed_device_voltage, device_soa and untrimmed_device_soa (pulser and untrimmed,
       every corner).
   * - U1
     - The kit lists 1.6 V for Vdb as well, and the PA drains reach 1.77 V over VSSP at ff_cold, so a 1.6 V row
       over every voltage fails, although the kit gives its hv devices the same Vdb entry with a Vds limit of
       3.0 V.
     - High
     - The 1.6 V rows hold Vgs, Vgd and Vds only. The drains' junction voltage over VSSP is printed beside them
       (drain_junction_v), and no row holds it, for that reason.
     - Figure drain_junction_v (pulser and untrimmed, every corner).
   * - T19
     - Found while timing CI: the line took 11 ns to come back to rest after LAUNCH fell at ff_cold and 29 ns at
       ss_hot, one stage at a time through the 1.5 um reset pMOS. That is longer than the 18.75 ns that a launch
       spacing of 31.25 ns leaves, and the crawl took more than half of the time points of each search cycle of
       the pulser, which ran past signoff's 30 minutes at ff_cold under CI's load.
     - Medium
     - A 4 um reset pMOS (5.5 ns at ff_cold, 14 ns at ss_hot) and the KLU solver; the search ends one code lower
       at every corner.
     - Note on the reset of the delay line; note on CI time; calibration at every corner.
   * - T20
     - The datasheet never said that the searched code holds only near the supply of the search, nor how to
       search again.
     - Low
     - The datasheet's section Trim search and its RSTN row say both.
     - Test test_search_after_second_reset (cal_sar in Icarus): a second reset after CAL_DONE runs a whole new
       search to a moved target. No run shows the supply's share of the drift alone.
