# thalobe_uwb_pulser

thalobe_uwb_pulser is an impulse-radio UWB pulse generator IP in IHP SG13G2 for a wearable biosignal patch chip.
It emits one shaped pulse in the 3.1 to 4.8 GHz band for each rising edge of LAUNCH, at a 10 MHz pulse rate, and
keeps the side band from 0.96 to 1.61 GHz 35 dB below its peak by pulse injection: three overlapping copies of a
2-cycle main pulse summed with an opposite 1-cycle injecting pulse at a quarter of its amplitude. A ten-stage
current-starved delay line, trimmed at start-up by a successive-approximation search, times the ten segments of
125 ps, and three push-pull PAs of cascoded current-source units weight them 1, 3, 6, 8, 9, 9, 8, 6, 3 and 1.
The search sets the code for the supply at which it runs, so pulse RSTN low to search again after the supply
changes (datasheet, section Trim search).

```
                 TRIM[4:0] (cal_sar, or the override pin)
                      |
LAUNCH --buf--> delay_line (10 x delay_cell + tap_gate) --P1..P10--> pa_array (54 units) --OUTP/OUTN--> package --> 50 ohm
                      | tap 10 --buf                                    ^ VBN, VCAS
                      v                                                 |
REF --replica bufs--> phase_detector --EARLY--> cal_sar    bias <-- IREF (also starves the delay cells)
                                                  | PULSE_EN to the tap gates, CAL_EN to the detector
```

## Results

The figures below come from the CI run of commit a411b90 (`.ci/run` on a clean clone with an empty home folder,
27.0 minutes on 8 cores), which ran `signoff run` on both configurations at the four corners of the
specification (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -20 C, ff_cold 1.32 V -20 C) and ended SIGNOFF
OPEN on both, with exit 0. Every bench simulates the drawn PA array from its extraction (merged fingers,
capacitance only) and the other blocks from their schematics. The mismatch rows come from 30 fixed-seed samples
at tt. A figure in bold misses its limit and stands in `signoff/pending`. The commits after a411b90 change
documents, the datasheet's plots and the text of `signoff/pending` only. The model rows come from the
real-number model, the logic rows from Icarus and the stock OpenROAD flow.

| Row | Bench | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| rejection | pulser | at most -35 dBc | -48.01 | -49.29 | -48.23 | -46.36 |
| peak_density | pulser | -49 to -43 dBm/MHz | -45.78 | -47.35 | -47.28 | -45.43 |
| centre_frequency | pulser | 3.8 to 4.2 GHz | 3.858 | 3.878 | 3.881 | 3.919 |
| bandwidth | pulser | at least 1 GHz | 1.637 | 1.628 | 1.646 | 1.660 |
| function (mask margin) | pulser | at least 0 dB | 2.81 | 4.91 | 4.70 | 3.82 |
| average_power | pulser | at most 1.2 mW, tt | 0.811 | | | |
| energy_per_pulse (project) | pulser | at most 50 pJ, stretch, tt | 81.1 | | | |
| drain_headroom (project) | pulser | at least 0 V | 0.132 | 0.021 | 0.130 | 0.132 |
| device_voltage (project) | pulser | at most 1.32 V | 1.3045 | 1.1855 | 1.1920 | **1.4198** |
| device_soa (project) | pulser | at most 1.6 V | 1.3045 | 1.1855 | 1.1920 | 1.4198 |
| rejection_stretch | pulser | at most -40 dBc, stretch | -48.01 | | | |
| untrimmed_device_voltage (project) | untrimmed, code 14 | at most 1.32 V | 1.2681 | 1.1545 | 1.1746 | **1.3855** |
| untrimmed_device_soa (project) | untrimmed, code 14 | at most 1.6 V | 1.2681 | 1.1545 | 1.1746 | 1.3855 |
| centre_untrimmed | untrimmed, code 14 | none, stretch | 3.853 | 2.891 | 2.963 | 4.734 |
| calibration_error | calibration | at most 1 code | 0 | 0 | 0 | 0 |
| calibration_cycles | calibration | at most 32 | 21 | 21 | 21 | 21 |
| trim_step (project) | calibration | at most 3.3% | 2.57% | 2.99% | 3.07% | 1.97% |
| trim_monotonic (project) | calibration | at least 0% | 1.78% | 1.73% | 1.73% | 1.74% |
| segment_width (project) | line_mismatch, code 10 | within 15 ps | +8.32 | -9.85 | -14.73 | +13.94 |
| odd_even_width (project) | line_mismatch, code 10 | within 1 ps | 0.47 | 0.53 | 0.52 | 0.41 |
| ratio_error | ratio, 30 samples | within 3%, 3 sigma | -0.96% to +0.96% | | | |
| line_rejection (project) | line_mismatch, 30 samples | at most -35 dBc, each sample | **-45.2 to -30.2**, 10 of 30 miss | | | |
| weight_error (pa_array) | array | within 1% | **-1.27** | 0.51 | -0.64 | **-1.80** |
| model_agreement | model | at most 2 dB, tt | 0.97 | | | |
| trim_step_uniformity (project) | model_table | at most 20%, tt | 4.22% | | | |
| logic_bench | logic | 0 failures | 0 | | | |
| logic_reset | logic_reset | 0 unknown outputs | 0 | | | |
| logic_slack | flow | at least 0 ns | 0.131 | | | |
| logic_violations | flow | 0 violations | 0 | | | |

The search ends on codes 14, 3, 4 and 24, the best code at every corner, a few codes inside the bank. The
untrimmed run holds code 14, the code that the search picks at tt. The device voltage at ff_cold is set by the
tap gates, each of whose stages rings past its rails on its edges, which no static CMOS stage on a 1.32 V rail
avoids (the note on the ring of the P lines). Both device-voltage rows name the records of the three attempts on
that ring as out of reach, and the rows device_soa and untrimmed_device_soa hold the same figures to the 1.6 V
of the kit's lv model cards. The drains reach 1.77 V over VSSP at ff_cold (drain_junction_v, 1.60 V at tt),
which no row holds, because the kit gives its hv devices, whose Vds may reach 3.0 V, the same 1.6 V for Vdb. The
stack compliance that drain_headroom subtracts is measured in each run (0.625, 0.623, 0.494 and 0.724 V). The
array row of `signoff/pa_array.toml` is judged on the array's extraction with the bias from its schematic, and
signoff counts it as a schematic figure because the bias has no layout.

The extraction of the array moves the pulser's figures as follows. The schematic columns come from `signoff sim
signoff/uwb_pulser.toml pulser --schematic` at commit 24c90cf, outside CI, whose circuits a411b90 keeps, and the
extracted columns from the CI run:

| Figure | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| rejection, dBc | -47.15 | -48.01 | -48.81 | -49.29 |
| peak density, dBm/MHz | -45.94 | -45.78 | -47.18 | -47.35 |
| centre, GHz | 3.899 | 3.858 | 3.915 | 3.878 |
| bandwidth, GHz | 1.683 | 1.637 | 1.674 | 1.628 |
| drain headroom, V | 0.111 | 0.132 | 0.028 | 0.021 |

The extraction takes 37 to 41 MHz of the centre's margin and 46 MHz of bandwidth, and moves the rejection and
the peak density by under 1 dB. The extraction of the line, not drawn yet, will add to the centre's shift.

The whole generator over 30 fixed-seed mismatch samples at tt, each calibrating itself (`make
transistor-yield`, commit c4832c3), meets -35 dBc in 26 of 30 samples (median -38.35 dBc, worst -32.81 dBc),
with centres from 3.800 to 3.940 GHz. The model, driven by each sample's measured errors, agrees within 2 dB in
29 of 30 samples (`model/records/transistor_yield.txt`, note on model agreement); the model's own yield record,
drawn from the block benches' sigmas, reads 196 of 200 and is more optimistic. The open items, with their
attempts, are in `signoff/pending`, the crossings of the ranges in the note on crossings (run on the line with
the 1.5 um reset pMOS, before commit c201e5e), the model's records in `model/records`, and the time of each bench
in the note on CI time. The datasheet, `doc/datasheet.rst`, describes the IP for its users.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and Icarus co-simulation (d_cosim, ivlng),
xschem, Icarus Verilog 13, KLayout's Python module in `$PYTHON_EXE` (for the array layout and the kit's DRC),
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), Python 3.11 with pip,
and `signoff`, the sign-off command of this workplace, which the project needs and does not
contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed check
stands on the list of open items, `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Runs the whole circuit at typical (bench pulser) and prints its figures |
| `make test` | CI's test command: `signoff run` on each configuration in `signoff/`, the Python tests, and the open items |
| `make bench BENCH=calibration CORNER=ss_hot` | Runs one bench at one corner |
| `make mismatch` | Runs the line and ratio benches with 30 mismatch samples at tt |
| `make layout` | Draws the PA unit array (`build/gds/pa_array.gds`) |
| `make extract` | Extracts the array and merges its fingers for the whole-circuit runs |
| `make picture` | Redraws `doc/pa_array_layout.png` from the GDS |
| `make flow` | Takes cal_sar through the kit's stock OpenROAD flow into `build/flow` and prints its slack and violations |
| `make crossings` | Runs the line, calibration, ratio and pulser benches at the crossings of the ranges, outside CI |
| `make budget` | Regenerates the error budget document |
| `make model-tables` | Runs the model bench at every corner and keeps each corner's tables under `model/corners`, outside CI |
| `make model-calibration` | Records the model's trim search at every target and corner in `model/records`, outside CI |
| `make model-yield` | Records the model's rejection yield over mismatch in `model/records`, outside CI |
| `make transistor-yield` | Runs the whole generator over 30 mismatch samples at tt, each at its own calibrated code, and records each sample's rejection beside the model driven by that sample's measured errors in `model/records/transistor_yield.txt`, outside CI (72 minutes with JOBS=6) |

`make sim` and `make test` each build from source and first run `make packages`, which installs the Python
packages that the post scripts, tests and plots import (numpy, pytest and matplotlib) with pip, once a build
folder. `.ci/run` installs make if it is missing, checks the tools above and calls `make clean` and `make test`.

## Blocks

| Block | Kind | File | Ports |
|---|---|---|---|
| delay_cell | xschem leaf | `xschem/delay_cell.sch` | IN OUT T0..T4 VSTP VSTN VDDL VSSL |
| tap_gate | xschem leaf | `xschem/tap_gate.sch` | A B EN P VDDD VSSD |
| pa_unit | xschem leaf | `xschem/pa_unit.sch` | G VBN VCAS D VSSP |
| bias | xschem leaf | `xschem/bias.sch` | IREF VBN VCAS VSTP VSTN VDDL VSSL VSSP |
| phase_detector | xschem leaf | `xschem/phase_detector.sch` | D CLK CAL_EN EARLY VDDL VSSL |
| delay_line | SPICE | `spice/delay_line.spice` | LAUNCH PULSE_EN T0..T4 VSTP VSTN P1..P10 TAP10 VDDL VSSL VDDD VSSD |
| pa_array | SPICE, drawn | `spice/pa_array.spice`, `layout/pa_array.py` | P1..P10 VBN VCAS OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VSSP |
| uwb_pulser | SPICE | `spice/uwb_pulser.spice` | LAUNCH REF IREF T0..T4 PULSE_EN CAL_EN EARLY OUTP OUTN VDDL_PAD VSSL VDDD_PAD VSSD VSSP |
| cal_sar | SystemVerilog | `rtl/cal_sar.sv` | clk rst_n early override_en override_code[4:0] trim[4:0] pulse_en cal_en cal_done |
| cal_sar_logic | SPICE, d_cosim | `spice/cal_sar_logic.spice` | cal_sar through kit buffers and bridges |
| package | SPICE model | `spice/package.spice` | die pads, ANT, VDD, VSS and the board side of the signal pads |

The leaf netlists are made by `make netlists` into `build/xschem/`. IREF is 100 uA from a bench reference, and a
PA unit carries about 18 times IREF. The balun ratio (secondary over half-primary turns) is 2.4, and the reasons for it,
the bond wires and the gate edge rate are in the package model and the note on the output stage.

The array is drawn by `layout/pa_array.py` and checked by `signoff/pa_array.toml` (DRC, LVS, extraction and one
row on the array alone). The whole-circuit benches simulate its extraction with the fingers of each device merged
by `layout/merge_fingers.py`, which signoff checks against the schematic like the extraction itself. Finger by
finger the array has 3,368 devices, and an output-stage run took ten times as long.

![PA unit array](doc/pa_array_layout.png)

## Benches

| Bench | Kind | Figures |
|---|---|---|
| pulser | deck, `benches/pulse_post.py` | rejection_dbc, peak_density_dbm_mhz, centre_ghz, bandwidth_ghz, mask_margin_db, average_power_mw, energy_pj, drain_headroom_v, stack_compliance_v, device_vmax_v, drain_junction_v |
| untrimmed | deck, the same post script | the same figures at the typical calibrated code, held by the override pin |
| calibration | command, `benches/calibration.py` | code_error, cycles, best_code, chosen_code, ten_stage_delay_ns, trim_step_pct, trim_step_min_pct |
| ratio | deck, 30 mismatch samples | ratio_error_pct and each PA's error |
| line_mismatch | deck, 30 mismatch samples | line_rejection_dbc, drain_rejection_dbc, stage and edge sigma, segment widths (odd, even, mean) at the unit currents |
| array (pa_array) | deck, `benches/array_post.py` | weight_error_pct, the charge of each group against its weight |
| model | command, `benches/model.py` | rejection_delta_db, the model's and the transistors' rejection, peak density and centre, the model's code, delay table, unit currents and detector figures |
| generator_mismatch | command, `benches/generator_mismatch.py`, in `signoff/transistor_yield/transistor_yield.toml` | the pulser's figures and chosen_code, with the taps and each PA's drain currents of the emitted pulses for the transistor record |
| model_table | command, `benches/model.py table` | model_step_uniformity_pct and the model's delay table alone, from the sweep of the line |
| flow | command, `flow/run.py` | worst_slack_ns, violations, the setup and hold slack at each corner, and each kind of violation |
| logic | command, `benches/logic.py search`, no corners | failures, cases, checks: cal_sar around the real-number model in Icarus |
| logic_reset | command, `benches/logic.py reset`, no corners | unknown_outputs: cal_sar after reset in Icarus |
| tap_gates | script, `benches/tap_gates.py` | the tap gates on ideal taps, outside signoff |

The pulser deck starts from a supply ramp fed through the package's supply and ground bond wires, releases reset
as the ramp ends, lets cal_sar search in d_cosim, and ends two pulses after CAL_DONE. The search runs at reltol
1e-3 and the emitted pulses at the project's 1e-4 (the note on time steps gives the reason). The pulser prints
which PA device, device of a line's tap gate and voltage, or which on-die rail, sets device_vmax_v.

The pulser and untrimmed decks also hold a replica of the bias and one PA unit, apart from the generator, on its
own bench supply and 100 uA reference. Its drain falls from 1.25 to 0.25 V over the first 1.4 us, and the post
script reads the stack compliance from it (stack_compliance_v, the drain voltage at which the unit's current is 1%
below its value at 1.2 V), so drain_headroom_v follows the unit stack at every corner. energy_pj is the supply
energy per pulse, the average power over the 10 MHz pulse rate, and is not the pulse energy on the load that the
post script logs for each pulse. drain_junction_v is the highest of OUTP and OUTN over VSSP over the run, and no
row holds it, because the kit gives the same 1.6 V for Vdb to its hv devices, whose Vds may reach 3.0 V. The line bench
reads the segment edges from the six drain currents of the array. The calibration bench sweeps the codes without the package and the PA
array, and searches with the array in place, as its gate capacitance slows the bias. The spectrum code is the
package `uwb_measure`, with its tests in `tests/`.

## Documents

- `doc/design_review.rst`: the review table of the plan and of the first cut, with the test or run for each finding.
- `doc/error_budget.rst`: the rejection budget in four groups, compared with what the line bench reads.
- `doc/notes/`: a short note for each design failure met, with its cause and fix; the notes on the timing path,
  the output stage, the PA array and the crossings hold this cut's design figures.
