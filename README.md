# thalobe_uwb_pulser

thalobe_uwb_pulser is an impulse-radio UWB pulse generator IP in IHP SG13G2 for a wearable biosignal patch chip.
It emits one shaped pulse in the 3.1 to 4.8 GHz band for each rising edge of LAUNCH, at a 10 MHz pulse rate, and
keeps the side band from 0.96 to 1.61 GHz 35 dB below its peak by pulse injection: three overlapping copies of a
2-cycle main pulse summed with an opposite 1-cycle injecting pulse at a quarter of its amplitude. A ten-stage
current-starved delay line, trimmed at start-up by a successive-approximation search, times the ten segments of
125 ps, and three push-pull PAs of cascoded current-source units weight them 1, 3, 6, 8, 9, 9, 8, 6, 3 and 1.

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

All figures come from the schematic netlists of the leaf cells (no layout is drawn yet), run on 2026-12-22 with
`signoff sim signoff/uwb_pulser.toml BENCH` at the four corners of the specification (tt 1.2 V 27 C, ss_hot
1.08 V 85 C, ss_cold 1.08 V -20 C, ff_cold 1.32 V -20 C). The mismatch rows come from 30 fixed-seed samples at
tt (`--samples 30`). A figure in bold misses its limit and stands in `signoff/pending`.

| Row | Bench | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| rejection | pulser | at most -35 dBc | -39.22 | -35.80 | -35.56 | -40.70 |
| peak_density | pulser | -49 to -43 dBm/MHz | -48.41 | -48.42 | -48.15 | -46.76 |
| centre_frequency | pulser | 3.8 to 4.2 GHz | 3.823 | **3.742** | **3.799** | 3.829 |
| bandwidth | pulser | at least 1 GHz | 1.619 | 1.606 | 1.643 | 1.645 |
| function (mask margin) | pulser | at least 0 dB | 4.50 | 2.77 | 3.45 | 2.76 |
| average_power | pulser | at most 1.2 mW, tt | 0.784 | 0.619 | 0.603 | 0.965 |
| drain_headroom (project) | pulser | at least 0 V | 0.148 | 0.090 | 0.052 | 0.168 |
| device_voltage (project) | pulser | at most 1.32 V | 1.223 | 1.081 | 1.103 | 1.3198 |
| rejection_stretch | pulser | at most -40 dBc, stretch | -39.22 | | | |
| centre_untrimmed | untrimmed, code 18 | none, stretch | 3.787 | 2.812 | 2.829 | 4.776 |
| calibration_error | calibration | at most 1 code | 0 | 0 | 0 | 0 |
| calibration_cycles | calibration | at most 32 | 21 | 21 | 21 | 21 |
| trim_step (project) | calibration | at most 3.3% | 2.13% | 3.22% | 3.16% | 1.67% |
| trim_monotonic (project) | calibration | at least 0% | 1.70% | 1.70% | 1.70% | 1.62% |
| ratio_error | ratio, 30 samples | within 3%, 3 sigma | -1.01 to +1.15 | | | |
| line_rejection (project) | line_mismatch, 30 samples | at most -35 dBc, each sample | **-42.1 to -27.0**, 24 of 30 miss | | | |

The untrimmed run holds code 18 at every corner, far from the ss code of 6, so at ss its pulse sits near
2.8 GHz and misses the mask; no row holds those figures, and its highest PA device voltage there reads 1.34 V at
ss_cold (the device_voltage row holds the calibrated pulser run). The search ends on codes 18, 6, 6 and 31 at tt,
ss_hot, ss_cold and ff_cold. At ff_cold code 31 gives 1.2455 ns,
so the bank has no range left at the fast corner (see the note on the trim step). The model, the logic bench, the reset test,
the flow of cal_sar, the drawn array and the planted faults are not built yet and stand in `signoff/pending`.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and Icarus co-simulation (d_cosim, ivlng),
xschem, Icarus Verilog 13, Python 3.11 with numpy and pytest, and `signoff`, the sign-off command of this
workplace, which the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed check stands on the list of open items, `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | Runs the whole circuit at typical (bench pulser) and prints its figures |
| `make test` | CI's test command: `signoff run` on each configuration in `signoff/`, the Python tests, and the open items |
| `make bench BENCH=calibration CORNER=ss_hot` | Runs one bench at one corner |
| `make mismatch` | Runs the line and ratio benches with 30 mismatch samples at tt |
| `make budget` | Regenerates the error budget document |

`.ci/run` installs what CI uses, builds everything from source and calls `make test`.

## Blocks

| Block | Kind | File | Ports |
|---|---|---|---|
| delay_cell | xschem leaf | `xschem/delay_cell.sch` | IN OUT T0..T4 VSTP VSTN VDDL VSSL |
| tap_gate | xschem leaf | `xschem/tap_gate.sch` | A B EN P VDDD VSSD |
| pa_unit | xschem leaf | `xschem/pa_unit.sch` | G VBN VCAS D VSSP |
| bias | xschem leaf | `xschem/bias.sch` | IREF VBN VCAS VSTP VSTN VDDL VSSL VSSP |
| phase_detector | xschem leaf | `xschem/phase_detector.sch` | D CLK CAL_EN EARLY VDDL VSSL |
| delay_line | SPICE | `spice/delay_line.spice` | LAUNCH PULSE_EN T0..T4 VSTP VSTN P1..P10 TAP10 VDDL VSSL VDDD VSSD |
| pa_array | SPICE | `spice/pa_array.spice` | P1..P10 VBN VCAS OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VSSP |
| uwb_pulser | SPICE | `spice/uwb_pulser.spice` | LAUNCH REF IREF T0..T4 PULSE_EN CAL_EN EARLY OUTP OUTN VDDL VSSL VDDD VSSD VSSP |
| cal_sar | SystemVerilog | `rtl/cal_sar.sv` | clk rst_n early override_en override_code[4:0] trim[4:0] pulse_en cal_en cal_done |
| cal_sar_logic | SPICE, d_cosim | `spice/cal_sar_logic.spice` | cal_sar through kit buffers and bridges |
| package | SPICE model | `spice/package.spice` | die pads, ANT, VDD, VSS and the board side of the signal pads |

The leaf netlists are made by `make netlists` into `build/xschem/`. IREF is 100 uA from a bench reference. The
balun ratio (secondary over half-primary turns) is 1.5, and the reasons for it, the bond wires and the gate edge
rate are in the package model.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| pulser | deck, `benches/pulse_post.py` | rejection_dbc, peak_density_dbm_mhz, centre_ghz, bandwidth_ghz, mask_margin_db, average_power_mw, drain_headroom_v, device_vmax_v |
| untrimmed | deck, the same post script | the same figures at code 18, the code that the search picks at tt, held by the override pin |
| calibration | command, `benches/calibration.py` | code_error, cycles, best_code, chosen_code, ten_stage_delay_ns, trim_step_pct, trim_step_min_pct |
| ratio | deck, 30 mismatch samples | ratio_error_pct and each PA's error |
| line_mismatch | deck, 30 mismatch samples | line_rejection_dbc, pulse width and spacing sigma |

The pulser deck starts from a supply ramp fed through the package's supply and ground bond wires, releases reset
as the ramp ends, lets cal_sar search in d_cosim, and ends two pulses after CAL_DONE. The search runs at reltol
1e-3 and the emitted pulses at the project's 1e-4, which keeps a whole-circuit run near 11 minutes at one thread
(the note on time steps gives the reason). The calibration bench sweeps the codes without the package and the PA
array, and searches with the array in place, as its gate capacitance slows the bias. The spectrum code is the
package `uwb_measure`, with its tests in `tests/`.

## Documents

- `doc/design_review.rst`: the review table of the plan, with the test or run for each finding.
- `doc/error_budget.rst`: rejection split among amplitude ratio, edge asymmetry and tap delay.
- `doc/notes/`: a short note for each design failure met, with its cause and fix.
