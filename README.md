# coulee-column

coulee-column is a self-calibrating column buffer for an IHP SG13G2 micro-display source driver. It drives
one column of an 8-bit panel (2 kOhm of line into 5 pF) from 0.5 to 2.5 V and lands within 5 mV of its input
by the end of a 4 us slot. The buffer is an offset-cancelled PMOS common-source stage: the threshold of the
driver MD is sampled on a capacitor at the start of every slot, and two negative-feedback phases follow. A
5-bit capacitive trim on the sampling node, set once after reset by a comparator and successive-approximation
logic, removes what the sampling leaves behind. The technique follows the common-source analog buffer of
"A High-Speed and High-Accurate Common Source Type Analog Buffer Circuit Using LTPS TFTs for TFT-LCDs"
(section 2), moved to bulk CMOS with a cascoded sink and cascoded driver.

```
 in ──SIN──┐          ┌──────────── core ─────────────┐
           s ══CS══ g ┤MD  sg13_hv pmos, source vdd    │
 fb ──SFB──┘    ║     │MC  cascode on vcp              │
             CG,trim  o──SOUT── out ──2k── 5p (column) │
             SAZ: g─o │MNC cascode on vcn              │
                      │MN  10 uA sink, MNB 30 uA boost │
                      └────────────────────────────────┘
 in, out ──> cmp_preamp (AC-coupled, auto-zeroed, hv) ──> cmp_latch (lv) ──dec──> trim_sar ──trim[4:0]──> core
 ibias ──> bias (vbn, vbnb, vcn, vcp, vbp)
```

## Results

Every row of the specification's locked limits, from the whole run `signoff run signoff/column.toml` of
2026-12-20 (CI on a clean clone). The benches there simulate the drawn core from its extracted netlist
(capacitance only, `signoff extract`), with the comparator, bias and the logic's buffers as hand-written
schematics and trim_sar co-simulated in Verilator. The offset rows are 20 fixed-seed mismatch samples at tt.
The schematic column comes from `signoff sim signoff/column.toml channel sweep loop offset --schematic` of the
same sources and day, at tt, ss_cold and ff_hot in that order where a row holds at every corner. The schematic of the core no longer carries the
estimated wire loads, which left it when the core was drawn. Rows not built yet stand in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | schematic | source of the corners |
|---|---|---|---|---|---|---|
| error (end-of-slot error after trim) | at most 5 mV | 1.41 | 1.16 | 2.05 | 0.90, 0.50, 1.21 | extracted core |
| settle (to 8 mV from the slot start) | at most 2.5 us | 1.28 | 1.24 | 1.36 | 1.26, 1.23, 1.33 | extracted core |
| settle_stretch | at most 1.5 us (stretch) | 1.28 | 1.24 | 1.36 | 1.26, 1.23, 1.33 | extracted core |
| cal_slots | at most 8 slots | 7 | 7 | 7 | 7, 7, 7 | extracted core, trim_sar in Verilator |
| cal_residual | at most 1 step | 0.12 | 0.32 | 0.29 | 0.09, 0.38, 0.56 | extracted core, trim_sar in Verilator |
| power (3.3 V, full-scale steps) | at most 150 uW | 70.8 | row at tt only | row at tt only | 70.2 | extracted core |
| function_tt (code sweep) | at most 5 mV | 1.41 | | | 0.76 | extracted core |
| function (code sweep) | at most 5 mV | 1.41 | 1.12 | 2.03 | 0.76, 0.50, 1.21 | extracted core |
| offset_sigma (after trim) | at most 2 mV | 0.35 | | | 0.31 | extracted core, 20 samples |
| offset_sigma_stretch | at most 0.8 mV (stretch) | 0.35 | | | 0.31 | extracted core, 20 samples |
| offset_sigma_untrimmed | reported | 0.33 | | | 0.39 | extracted core, 20 samples |
| phase_margin (second feedback phase) | at least 50 deg | 92.2 | 92.3 | 92.0 | 92.4, 92.5, 92.2 | extracted core |
| preamp_phase_margin | at least 50 deg | 94.5 | 96.2 | 93.7 | 94.5, 96.2, 93.7 | schematic (the comparator is not drawn) |
| model | at most 1 mV | 0.26 | 0.26 | 0.30 | | extracted core, `signoff sim` of the model bench, 2026-12-20 |
| logic_bench | 0 failures | not built | | | | pending |
| logic_reset | 0 unknown outputs | not built | | | | pending |
| logic_setup | at least 0 ns | not built | | | | pending |
| logic_hold | at least 0 ns | not built | | | | pending |
| logic_routed | 0 violations | not built | | | | pending |

The power row is specified at 3.3 V and the typical corner alone. The project adds its own rows from the
design review, all in the same whole run:

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| loop_pm_first (first feedback phase, boost on) | at least 45 deg | 97.2 | 97.5 | 95.1 | extracted core |
| loop_pm_sampling (sampling loop opened at az) | at least 45 deg | 92.8 | 91.5 | 97.2 | extracted core |
| loop_out_dc (out against its target under the servo) | at most 10 mV | 0.60 | 0.27 | 4.17 | extracted core |
| opening (column move from 20 ns before ph_f falls to the slot end) | at most 1.1 mV | 0.62 | 0.56 | 0.57 | extracted core |
| g_high (g above vdd while SAZ is open) | at most 0.2 V | -0.07 | -0.21 | 0.11 | extracted core |
| cmp_out_peak (preamp outputs at the lv latch gates) | at most 1.32 V | 1.04 | 1.08 | 1.00 | extracted core, comparator schematic |
| threshold_cold (comparator, second slot after a cold start) | -0.25 to 0.25 mV | -0.03 | 0.03 | -0.03 | schematic |
| threshold_above (after an "above" decision) | -0.25 to 0.25 mV | -0.03 | 0.03 | -0.03 | schematic |
| threshold_below (after a "below" decision) | -0.25 to 0.25 mV | -0.03 | 0.03 | -0.03 | schematic |
| offset_residual (every one of the 20 samples) | at most 1 step | 0.77 worst | | | extracted core |
| offset_cal_slots (every one of the 20 samples) | at most 8 slots | 7 in all | | | extracted core |

The threshold bench finds the threshold by bisection to 62 uV, so its figures say that the nominal threshold
lies within about 0.06 mV of zero in all three approaches. The 20 mismatch samples end at code 17 (17
samples) or 16 (samples 7, 13 and 15), against 17 for the nominal channel at tt. Their residuals run from
0.00 to 0.77 step, and every sample holds its final code from slot 7. On the schematic the same draw ends at
code 15 (18 samples) or 16 (2), with residuals of 0.01 to 0.59 step.

signoff/core.toml judges the drawn core alone in the same CI run: zero errors in the kit's KLayout DRC deck,
an LVS match by Magic and netgen, 1,174 fF of extracted wiring, and the row core_untrimmed_error (the core at
its start code, full-scale steps into the column, at most 10 mV) at 1.67, 1.33 and 5.91 mV at tt, ss_cold and
ff_hot. The core is 128.45 x 229.65 um (29,500 um2).

![Drawn core](doc/core_layout.png)

The picture is made by doc/plot_layout.py from the GDS that `make layout` writes.

signoff/crossed.toml holds the crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot
at 3.0 V, sf and fs at both ends, slow transistors with fast passives, fast with slow) with the short benches:
loop, preamp, threshold and the core alone. Its whole run of 2026-12-20 ends in SIGNOFF PASS, with the
extracted core. The channel bench was run once at each crossing outside CI (doc/design_notes.rst, Crossed
corners).

The sweep's worst level is 2.5 V at every corner (-1.41, -1.05 and -2.03 mV). The trim step measured in the
channel bench is 1.18, 1.04 and 1.31 mV at tt, ss_cold and ff_hot, and the untrimmed error in slot 2 (code
16 with the half step) is 1.35, 0.69 and 3.92 mV.

## Running

The project needs the machine's ngspice 45 with Verilator for d_cosim, Magic for the layout, the IHP SG13G2
kit under PDK_ROOT, and the sign-off command `signoff`, which judges every row. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make setup channel` | installs the Python packages, builds trim_sar for co-simulation and runs the channel bench at tt, printing its figures |
| `make setup check` | the same set-up, then the layout, the pytest tests of the measurement code, `signoff run` on each configuration in signoff/ (column, core, crossed), and the pending list; fails on SIGNOFF FAIL or ERROR. CI (.ci/run) calls it |
| `make layout` | draws the core with layout/core.tcl in Magic and writes build/layout/core.gds |
| `make plots` | runs the channel bench at tt and the datasheet benches (supply steps, settling against load) at tt, ss_cold and ff_hot with `signoff sim`, and draws doc/step.png, doc/calibration.png, doc/load.png and doc/supply.png; CI does not run it |

Longer runs are make targets of their own or `signoff sim signoff/column.toml BENCH --corner CORNER`.

## Simulation time

The last CI run of 2026-12-20 on a clean clone (set-up, build, layout, tests and the three whole runs) took
16.5 minutes on 8 cores, inside the 30-minute aim. The column run took 13 minutes of it, core.toml 40 s and
crossed.toml 2 minutes. Two earlier clean-clone runs of the same day, with the same figures, took 14.4 and
15.8 minutes (99 and 109 CPU-minutes). With every core busy, a 4 us slot of the whole channel with the extracted core took 16 to
21 seconds (the channel bench at tt, 16 slots in 262 s; an offset sample, 8 slots in 170 s, both in that
earlier run). On a 2-core machine the same work would take about 55 minutes, so there the 20 offset samples
(160 of the 256 slots of the column run) are the first place to save.

## Error budget

The budget of the end-of-slot error (limit 5 mV, every corner) against the whole run of 2026-12-20 on the
extracted core.

| source | budget | extracted core, whole run of 2026-12-20 |
|---|---|---|
| trim quantisation, half a step at ff_hot | 0.55 mV | step 1.31 mV at ff_hot, so half a step is 0.66 mV; the TopMetal1 over each unit makes the step larger than drawn |
| comparator residual after auto-zero, 3 sigma | 0.45 mV | nominal threshold within 0.06 mV; the random part (0.17 mV sigma, a development mismatch run of the threshold bench) and the kT/C estimate (0.17 mV rms) together give about 0.7 mV at 3 sigma, over its budget; the model carries the noise (165, 144 and 190 uV rms at tt, ss_cold and ff_hot, estimate) |
| finite loop gain across 0.5 to 2.5 V | 2.0 mV | loop gain 59.5 dB at tt, 61.2 at ss_cold, 56.2 at ff_hot; sweep spread 2.2, 2.2 and 3.3 mV |
| injection and g-to-o coupling that vary with code | 0.5 mV | within the sweep spread, which the extracted g-to-az coupling widens (doc/design_notes.rst) |
| settling left at 3.75 us, droop of g and of the held column, sampled noise (estimate) | 0.4 mV | settled to 8 mV by 1.36 us; sampled noise of the buffer 143, 127 and 163 uV rms at tt, ss_cold and ff_hot (model, estimate) |
| level-dependent injection of SOUT and SFB as they open | 1.1 mV | 0.62 mV at tt (row opening) |
| margin | 0 | the worst error is 2.05 mV, at ff_hot |

The budget's lines overrun in the trim quantisation, the comparator's random part and the spread over the
level, but the measured error keeps 2.9 mV of margin to the limit at the worst corner.

## Repository

| folder | contents |
|---|---|
| cells | one block a file as a SPICE subcircuit (core, cmp_preamp, cmp_latch, bias), with the levels comparator and channel |
| rtl | trim_sar.sv and its single-vector wrapper for d_cosim |
| benches | ngspice decks, dut.spice (the channel with trim_sar co-simulated in Verilator), slot_timing.spice and comparator_phases.spice (supplies, phases and column shared by the slot benches), threshold.spice (the comparator alone), core_slot.spice (the core alone), supply_step.spice and load.spice (the datasheet benches, on the core alone from core_alone.spice), slots.py, which measures the slot benches, and load.py |
| model | the model of errors and noise (equations.py), its block decks (decks.py), the command of the model bench (bench.py) and the linearity and calibration records (records.py, `make linearity` and `make calibration`, written to build/records) |
| layout | core.tcl, the Magic script that draws the core from the kit's device generators |
| signoff | column.toml with the locked column.limits.toml, core.toml (the drawn core), crossed.toml (crossed corners) and pending |
| tests | pytest for slots.py, its cases and the planted fault patches |
| doc | design review, design notes, the datasheet benches' figures (datasheet_benches.rst), the plots and their scripts |

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it. The logic's own bench, its reset
test and its OpenROAD flow, the planted logic fault and the datasheet are not built yet. The model, its bench
and its planted fault are built and still stand in signoff/pending. Every locked row that is built is met at every corner on the extracted core.
