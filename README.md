# coulee-column

coulee-column is a self-calibrating column buffer for an IHP SG13G2 micro-display source driver. It drives
one column of an 8-bit panel (2 kOhm of line into 5 pF) from 0.5 to 2.5 V and lands within 5 mV of its input
by the end of a 4 us slot. The buffer is an offset-cancelled PMOS common-source stage: the threshold of the
driver MD is sampled on a capacitor at the start of every slot, and two negative-feedback phases follow. A
5-bit capacitive trim on the sampling node, set once after reset by a comparator and successive-approximation
logic, removes what the sampling leaves behind, so that columns match. The technique follows the
common-source analog buffer of "A High-Speed and High-Accurate Common Source Type Analog Buffer Circuit Using
LTPS TFTs for TFT-LCDs" (section 2), moved to bulk CMOS with a cascoded sink and cascoded driver.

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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the timing, every figure at each
corner with its source, settling against load, the supply sensitivity and the supply quality that the error
limit implies, the offset spread over many channels, the model and the plots.

## Results

Every locked row of the specification from the last CI run on a clean clone. The benches simulate the drawn
core from its extracted netlist (capacitance only), with the comparator and bias as hand-written schematics
and trim_sar co-simulated in Verilator. The offset rows are 20 fixed-seed mismatch samples at tt. The model
row compares the model with the transistors of the same run. Stretch rows gate nothing.

<!-- BEGIN GENERATED results -->
<!-- END GENERATED results -->

The project adds its own rows from the design review (loop margins, the column's move at the opening, g's
headroom, the preamp's output at the latch gates, the comparator's threshold after each kind of decision,
and every mismatch sample's residual and calibration time), all met, and reports the supply sensitivity,
supply current and settling into a heavy column as stretch rows without a limit. signoff/crossed.toml
holds nine crossings of process, supply, temperature and passives with the short benches, and passes. The
datasheet lists all of them.

![Drawn core](doc/core_layout.png)

## Running

The project needs the machine's ngspice 45 with Verilator for d_cosim, Icarus Verilog, Magic, Yosys,
OpenROAD with its flow scripts in FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command
`signoff`, which judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make setup channel` | installs the Python packages, builds trim_sar for co-simulation and runs the channel bench at tt, printing its figures |
| `make setup check` | the same set-up, then the layout, the pytest tests, `signoff run` on each configuration in signoff/ (column, core, crossed), and the pending list; fails on SIGNOFF FAIL or ERROR. CI (.ci/run) calls it |
| `make datasheet` | after `make check`: the model's records, the plots and the datasheet's tables, from that run |
| `make linearity`, `make calibration` | the model's records of all 256 codes and of 1000 drawn channels, from the last whole run, in build/records |
| `make layout` | draws the core with layout/core.tcl in Magic and writes build/layout/core.gds |
| `make logic`, `make flow` | the logic bench and reset test in Icarus, and the OpenROAD flow of trim_sar |

While designing, one bench at one corner is `signoff sim signoff/column.toml BENCH --corner tt`.

## Simulation time

The last CI run of 2026-12-20 on a clean clone (set-up, build, layout, tests and the three whole runs) took
6.8 minutes on 8 cores, against the 30-minute aim. A 4 us slot of the whole channel with the extracted core
took 5 to 7 seconds in it (the channel bench, 16 slots in 83 s at ff_hot; an offset sample, 8 slots in
52 s). Earlier CI runs of the same day, before the model, logic and datasheet benches, took 14.4 to 16.5
minutes on as many cores with 16 to 21 seconds a slot, so the time depends on the host's speed at the time. The model bench takes about two minutes a corner, and the flow about
one minute on two cores.

## Error budget

The budget of the end-of-slot error (limit 5 mV, every corner) against the last whole run on the extracted
core and the model of the same run.

| source | budget | last whole run |
|---|---|---|
| trim quantisation, half a step at ff_hot | 0.55 mV | step 1.31 mV at ff_hot in the channel bench, so half a step is 0.66 mV; the TopMetal1 over each unit makes the step larger than drawn (1.10 mV drawn, model) |
| comparator residual after auto-zero, 3 sigma | 0.45 mV | nominal threshold within the threshold bench's 0.06 mV bisection step of zero; random part 0.17 mV sigma (row threshold_sigma, 20 samples) and sampled noise 0.14 to 0.19 mV rms (model, estimate), about 0.7 mV at 3 sigma, over its budget |
| finite loop gain across 0.5 to 2.5 V | 2.0 mV | model's finite-gain term 0.9, 0.3 and 2.4 mV at 0.5 V at tt, ss_cold and ff_hot; sweep spread 2.2, 2.2 and 3.3 mV |
| injection and g-to-o coupling that vary with code | 0.5 mV | inside the sweep spread, which the extracted g-to-az coupling widens |
| settling left at 3.75 us, droop of g and of the held column, sampled noise of the buffer (estimate) | 0.4 mV | settled to 8 mV by 1.36 us; sampled noise of the buffer 127 to 163 uV rms (model, estimate) |
| level-dependent injection of SOUT and SFB as they open | 1.1 mV | 0.62 mV at tt (row opening); 0.62 to -0.19 mV from 0.5 to 2.5 V at tt in the model |
| margin | 0 | the worst error is 2.05 mV, at ff_hot |

The budget's lines overrun in the trim quantisation, the comparator's random part and the spread over the
level, but the measured error keeps 2.9 mV of margin to the limit at the worst corner.

## Repository

| folder | contents |
|---|---|
| cells | one block a file as a SPICE subcircuit (core, cmp_preamp, cmp_latch, bias), with the levels comparator and channel |
| rtl | trim_sar.sv and its single-vector wrapper for d_cosim |
| benches | ngspice decks, dut.spice (the channel with trim_sar co-simulated in Verilator), slot_timing.spice and comparator_phases.spice (supplies, phases and column shared by the slot benches), threshold.spice (the comparator alone), core_slot.spice, supply_step.spice and load.spice (the core alone), slots.py and load.py, which measure them, and logic/ (the SystemVerilog bench and reset test of trim_sar) |
| model | the model of errors and noise (equations.py), its block decks (decks.py), the model bench's command (bench.py) and the records (records.py) |
| flow | config.mk, the SDC, the OpenROAD flow script of trim_sar and its figures |
| layout | core.tcl, the Magic script that draws the core from the kit's device generators |
| signoff | column.toml with the locked column.limits.toml, core.toml (the drawn core), crossed.toml (crossed corners) and pending |
| tests | pytest for the measurement code, the model, the flow figures, the plots and the datasheet tables, with their cases and the planted fault patches |
| doc | datasheet, design review, design notes, the plots and their scripts |

## Open items

signoff/pending lists what is not met or not built yet, and CI prints it. Every locked row is met at every
corner on the extracted core. The design notes and the datasheet's limitations list what is known and not
fixed.
