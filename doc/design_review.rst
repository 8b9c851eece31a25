Design review
=============

The plan was read against the specification before any design work, by reviewers who had no part in it.
They worked concrete cases by hand from the kit's model files and rules. Eight faults were shown, and a
second reading of the plan found two more cases. The first cut was then read as netlists and waveforms and
run outside the project's corners, which gave findings 9 to 13, and the change of the calibration timing
that followed was read once more (findings 14 to 16). The table keeps each case, its severity, the fix that
is built and the run or test that now covers it. Where the part that covers a case is not built yet, the
case stands in signoff/pending. Figures named "whole run of 2026-12-20" come from
`signoff run signoff/column.toml` of that day on the extracted core, with comparator and bias as
schematics.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A trim unit of 1.14 x 1.14 um is under MIM.f's 1.30 um2, and the kit's Magic generator clamps a
       cap_cmim to 2 x 2 um (6.3 fF) unless given wmin and lmin. The step would be 3 mV.
     - critical
     - Unit of 1.15 x 1.15 um (about 2.16 fF), 31 separate bit units, CS of 1200 units (2.6 pF).
     - DRC and LVS of the drawn core (signoff/core.toml), where layout/core.tcl checks every drawn plate
       size. step_mv of the channel bench (1.18, 1.04 and 1.31 mV at tt, ss_cold and ff_hot in the whole run of
       2026-12-20, extracted; the TopMetal1 over each unit makes the step larger than on the schematic).
   * - 2
     - A search that keeps a bit while out is above in ends between 0 and +1 step, so a comparator
       threshold just above a code boundary holds 1.05 steps.
     - major
     - A half unit (two units in series) raises the output by half a step while done is low, so the held
       residual lies within half a step.
     - residual_steps of the channel bench at every corner (row cal_residual). The logic bench puts
       offsets 1% of a step either side of every code boundary, with comparator thresholds of 0, +-0.25 and
       +-0.45 mV (row logic_bench).
   * - 3
     - The trim range scales with vddl (13.95 mV at 1.08 V), which left 1.7 steps at ss_cold with 12 mV of
       untrimmed offset.
     - major
     - Untrimmed offset held within 10 mV at every corner.
     - untrimmed_mv printed by the channel bench at each corner, and the row offset_sigma_untrimmed.
   * - 4
     - Sized for a 0.12 V overdrive, MD and MC source only about 54 uA, g is still low when SAZ opens after
       a falling full-scale step, and the output lands 20 to 32 mV high. Slot 1 starts cold.
     - major
     - MD and MC near gm/Id = 20 /V. The path sources 481 uA at ss_cold with g 0.8 V low (a development DC run
       of the schematic core). The channel bench
       starts cold and trim_sar discards slot 1's decision.
     - g_shortfall_mv, error_mv and cal_slots of the channel bench, which ramps the supplies from 0 with
       rst_n low.
   * - 5
     - The stability benches could not measure: 1 TOhm on g cannot hold out near its target, a source at
       fb drops the fb network's load, and opening azp alone leaves half the preamp closed.
     - major
     - The loop bench sets out with a slow servo on g and opens the loop at fb with Tian's probe. The
       preamp bench opens azp and azn together and reports the lower of the differential and
       common-mode margins.
     - loop bench (pm_deg, out_dc_v, row loop_out_dc at 10 mV); preamp bench (pm_deg, pm_diff_deg,
       pm_cm_deg).
   * - 6
     - The sampling loop closed inside the core, so no bench could show its stability.
     - minor
     - The core brings out o and az, which the channel ties together.
     - pm_s_deg of the loop bench, with and without the boost (row loop_pm_sampling).
   * - 7
     - The CPU budget rested on an unmeasured 10 CPU-seconds a slot.
     - minor
     - The first deck measured the cost of a slot, and the budget was redone from it.
     - The simulation-time section of the README.
   * - 8
     - At ff_hot a trim step is 1.1 mV, so a model that picks its own final code one code away fails the
       model row for reasons outside its error terms.
     - minor
     - The model bench evaluates the model at the code read from the transistor run and prints its own
       code beside it.
     - The model bench (row model) runs its block simulations and the transistor sweep at each corner,
       reads trim[4:0] at the end of the sweep, evaluates the model at that code and prints the model's
       own code beside it (17, 16 and 19 at tt, ss_cold and ff_hot for both, model within 0.26, 0.26
       and 0.30 mV of the transistors, whole run of 2026-12-20, extracted core).

Cases of the second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - The error was read at 3.96 us, but SOUT and SFB open at 3.98 us and leave a level-dependent charge
       on the floating column after the comparator has decided.
     - major
     - The channel, sweep and offset benches read the error at the end of the slot, after ph_f has
       fallen. SFB opens a few nanoseconds after SOUT, and both switches were made small.
     - error_mv of the channel and sweep benches, offset_mv of the offset bench. The model bench's own
       sweep reads at the same time, and its opening term runs to the same instant.
   * - 10
     - The hv preamp on vdd drives sg13_lv latch gates, and nothing held its outputs within their rating at
       power-up, in an overload or while disabled.
     - major
     - A PMOS input pair with diode-connected NMOS loads (and a weaker cross-coupled pair for gain) holds
       each output about one Vgs above vss at any tail current, and the outputs are pulled low while en is low.
     - cmp_peak_v of the channel bench, held to 1.32 V by the row cmp_out_peak over the whole cold-start
       run.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - The comparator decided at 3.90 us while SOUT and SFB were still closed, so the search centred on a
       level that their opening then moved (residual 0.88 step at tt).
     - major
     - ph_f ends at 3.75 us, and the comparator decides at 3.93 us on the held column.
     - residual_steps of the channel bench, row cal_residual at every corner (0.12, 0.32 and 0.29 step at tt,
       ss_cold and ff_hot in the whole run of 2026-12-20, extracted), and the row opening.
   * - 10
     - The calibration was inert under mismatch: the comparator's threshold followed its last decision,
       because the StrongARM's inner nodes kept the overload of the first slot.
     - critical
     - A PMOS between the StrongARM's inner nodes, on while cmp_clk is low, equalizes them between
       decisions. The cross pair of the preamp went from 0.85 to 0.92 of the diode, for a gain of 34 that
       shrinks the latch's share of the random offset. No redundant decision was needed.
     - The threshold bench after a cold start, after "above" and after "below", rows threshold_cold,
       threshold_above and threshold_below at +-0.25 mV (within 0.06 mV at tt, ss_cold and ff_hot in the whole run of 2026-12-20,
       and at every crossed corner in signoff/crossed.toml); rows offset_residual and offset_cal_slots
       on every mismatch sample.
   * - 11
     - The offset bench printed only the sigma of the offsets, so a sample that calibrated late or far
       off passed unseen.
     - major
     - The offset bench prints residual_steps, cal_slots and the final code of each sample.
     - Rows offset_residual (at most 1 step) and offset_cal_slots (at most 8 slots) on each of the 20
       samples (worst 0.77 step and 7 slots in the whole run of 2026-12-20).
   * - 12
     - The output follows vdd one to one within a slot, because the sampled Vgs of MD is referenced to
       vdd: a 0.3 V step 2 us into a slot moved the error by 314 mV.
     - major
     - Inherent to the specified stage. The datasheet states the sensitivity within a slot and from
       slot to slot, measured, and the supply quality that the error limit implies.
     - benches/supply_step.spice in every whole run (stretch rows supply_vdd_within, supply_vdd_next and
       supply_vddl_within, reported without a limit), and the datasheet's section on the supplies.
   * - 13
     - The boost holds the column 200 to 220 mV low until 1.0 us in every slot, so every slot settles at
       1.2 to 1.35 us, with little margin to the stretch settling.
     - minor
     - No change: the extracted core keeps the stretch settling.
     - settle_us of the channel bench on the extracted core (1.28, 1.24 and 1.36 us at tt, ss_cold and ff_hot in
       the whole run of 2026-12-20, against 1.5 us).

Review of the calibration timing change
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - With ph_f ending at 3.90 us and the strobe at 3.93 us, the preamp passes only half of the opening
       step before the latch fires.
     - major
     - ph_f ends at 3.75 us, cmp_az at 3.45 us, plate A lands on out at 3.47 us, and the strobe stays at
       3.93 to 3.97 us, 180 ns after the opening.
     - residual_steps of the channel bench (as finding 9); the preamp outputs around the strobe were read
       in the channel bench's waveforms at tt and ff_hot (schematic, before the core was drawn).
   * - 15
     - Plate A's out-side switch kicked the held column when cmp_sel fell, in slots 7 and 8 too, where the
       after-trim figures are read.
     - minor
     - Plate A's selection is gated by en inside the preamp, so plate A stays on in once done is high.
     - error and residual rows, read after done. At tt the column moves by -0.13 mV (schematic) and -0.10 mV
       (extracted) from 3.925 us to the end of slot 6, when cmp_sel falls, and by 0.00 and +0.04 mV in
       slot 7, where the extracted core's held column only drifts (channel bench, schematic run and whole
       run of 2026-12-20).
   * - 16
     - Each preamp input gate keeps kT/C noise on about 0.41 pF when auto-zero opens (about 0.17 mV rms at
       ff_hot), which transient runs cannot show.
     - minor
     - Carried by the model as an estimate, with the spread of the residual over many channels.
       Under mismatch the comparator also has a random offset of 0.17 mV sigma at tt (row
       threshold_sigma), so with the noise estimate 3 sigma is about 0.7 mV, above the 0.45 mV that the
       error budget gives the comparator. Not fixed.
     - The model bench estimates the noise that each input gate keeps against its plate from .noise,
       165, 144 and 190 uV rms at tt, ss_cold and ff_hot (estimate). `make calibration` on the whole run
       of 2026-12-20 draws 1000 channels with that noise at every decision and the run's random offsets
       of comparator and buffer. It leaves 0.2 % of the channels above one step at tt, 0.5 % at ss_cold
       and none at ff_hot, worst 1.06 steps. The transistor rows, which are noiseless, are met at every
       corner and on every mismatch sample.

Review of the whole channel drawn and the shared mode
-----------------------------------------------------

The plan's sections on drawing the comparator and bias, on the comparator's residual and on the shared
mode were read against the specification and the built design by one reviewer with no part in them, by
hand calculation from the netlists, the kit's model cards and the last whole run. Findings 19 to 21 belong
to the shared mode.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - Larger input capacitors do not bring the comparator's random offset to 0.10 mV, because most of it
       is the latch's offset and the preamp's own offset over a gain of 34.
     - major
     - The latch's share was measured alone first (0.136, 0.151 and 0.181 mV at tt, ss_cold and ff_hot,
       against 0.111 mV for the preamp at tt). The preamp became two stages inside one auto-zero loop,
       with a loop gain of 40 dB, and its input capacitors 4 pF a side for the noise line.
     - Row threshold_sigma (at most 0.10 mV, 20 samples of benches/threshold_spread.spice on the extracted
       comparator) and row comparator_noise (at most 100 uV rms at every corner, model bench, estimate),
       both in signoff/column.toml. The preamp's gain and its share of a step at the strobe are held on
       the drawn preamp alone by signoff/cmp_preamp.toml.
   * - 18
     - The threshold bench searched only +-0.5 mV, and a sample beyond that end was reported at the end,
       so the sigma understated the spread.
     - major
     - benches/threshold_search.spice bisects -1.5 to +1.5 mV in seven halvings (23 uV) and prints no
       threshold when every trial fell on one side, so that run fails.
     - The threshold and threshold_spread benches at every locked and crossed corner and on every mismatch
       sample.
   * - 19
     - The shared benches would push CI past 30 minutes at 20 CPU-seconds a slot.
     - major
     - The shared offset bench runs 8 samples in CI and `make shared-offset` records 24 more. A slot of the
       shared channel was measured first (19.7 CPU-seconds at tt with the demux's schematic, `signoff sim`
       of 2026-12-20, and 23 to 24 with the drawn demux in the clean-clone CI run of 3f2cb0c) and the CI
       budget was redone from it. The whole run stays over its aim, as
       signoff/pending says (ci_time).
     - The time and CPU-minutes of the last clean-clone run in the README.
   * - 20
     - The shared columns had no error budget, and the held move caps the bus-to-column capacitance at
       1.25 fF, less than SAZ's 1.3 fF in the drawn core.
     - minor
     - The shared mode spends 1.0 mV of the measured margin, 0.5 mV on the held move and 0.5 mV on the
       level-dependent opening of SDk. Each SDk (2 um NMOS, 4 um PMOS) is smaller than SAZ, and the demux is
       drawn with bus below the switches and each column above them, 0.14 fF from bus to a held column
       (extracted demux, CI run of 3f2cb0c).
     - Rows shared_error, shared_held_move (shared channel bench) and opening_spread (demux alone) in
       signoff/shared.toml, and row demux_bus_coupling (extracted demux alone) in signoff/demux.toml, every
       locked corner.
   * - 21
     - A column-difference row read on a line at one level cannot see the held move.
     - minor
     - The shared offset bench writes one line at 1.5 V, one with column 0 at 0.5 V while columns 1 and 2 go
       to 2.5 V, and the reverse, and compares the columns at one level across those lines.
     - Row shared_column_difference (every one of the 8 mismatch samples in CI and of the 24 of
       `make shared-offset`).
   * - 22
     - Four times the input capacitance carries four times the charge when auto-zero closes slowly at
       power-up, which may raise the preamp outputs at the sg13_lv latch gates, and the noise line sits at
       its limit once the divider and the preamp's own noise are counted.
     - minor
     - The slow close of az_on was lengthened to 500 ns (300 fF at 2 uA). The noise line counts the gates'
       kT/C through the input divider (0.94 to 0.95) and the preamp's own noise at the strobe.
     - Row cmp_out_peak (channel bench, extracted channel, every locked corner) and row
       cmp_out_peak_start (threshold bench: power-up and overloads of either sign, extracted comparator,
       every locked and crossed corner, ss_cold_high included). Row comparator_noise.

Review of the drawn channel as built
------------------------------------

The landed channel, with all four leaves drawn and extracted, was read against the specification and its
own figures: a clean-clone CI run, runs of the extracted channel outside CI and probes of the channel
bench's waveforms at ff_hot. Findings 25 to 27 belong to the margins work, which is not built yet and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - The comparator was released in slot 7 while the buffer sampled. The vss switches of both plates
       conducted while the in switches were still closed, in dipped through its 10 kOhm source, and slot 7
       ended 0.2 to 1.3 mV below slot 8. Calibrated at 0.5 V the residual read 1.15 steps at ff_hot.
     - major
     - The release has two steps in cmp_preamp. rel opens the in switches within 60 ns of the fall of en,
       and hold closes the vss switches and the clamps only when cmp_az rises at 2.0 us, inside ph_f. The
       residual rows read slot 8, the first whole slot after the release. Slot 7 still ends 0.3 to 0.4 mV
       above slot 8 through the bias block's response to en while the buffer samples (design notes).
     - Rows cal_residual, offset_residual and input_gate_low of signoff/column.toml, and the recorded
       `make calibration-level` at 0.5 V and 2.5 V.
   * - 24
     - CI cost 172 to 278 CPU-minutes on the hosts seen, over the 200 that a 2-core machine can give it
       within its 120 minutes.
     - major
     - Not fixed. Against a run at reltol 1e-5 and a 2 ns step limit, no setting that keeps every figure
       within 0.05 mV saves more than about a tenth of a slot's cost. The same run showed the old 20 ns
       limit 0.5 to 0.6 mV off, so the slot benches now run trtol 7 with a 4 ns limit (design notes).
     - The time and CPU-minutes of the last clean-clone run in the README; ci_time in signoff/pending.
   * - 25
     - The extracted latch's inner nodes overshoot vddl at the strobe's rise (lo1 and lo2 up to 1.55 V at
       ff_hot).
     - minor
     - Not built yet.
     - Not built yet (signoff/pending, margins).
   * - 26
     - The spread of the end-of-slot error over the level sets the worst error and makes the calibration
       level matter.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, margins).
   * - 27
     - Each layout script carries its own copy of the same drawing procedures.
     - minor
     - Not built yet.
     - Not built yet (signoff/pending, margins).

Review of the plan for the margins and the channel macro
--------------------------------------------------------

The plan's sections on the margins of the drawn channel and on the channel as one macro were read against
the specification, the whole plan and the built design by one reviewer with no part in them, by hand
calculation. Neither part is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - Neither a shield nor a longer sink brings the spread over the level to 1.5 mV, because SAZ's
       1.32 fF from g to az stays at any stage gain.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, margins).
   * - 29
     - Nothing drives en inside the macro, and LVS would still match.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, macro).
   * - 30
     - trim_sar's pins and outline come from the stock flow, so a change of RTL or tool moves them.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, macro).
   * - 31
     - The macro row as first planned fails from a cold start and costs some 70 CPU-seconds a slot.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, macro).
   * - 32
     - An area goal of 30,000 um2 a column for the shared macro is out of reach with the planned stack.
     - major
     - Not built yet.
     - Not built yet (signoff/pending, macro).
   * - 33
     - A code held from one temperature end to the other missed 5 mV (6.29 mV, slow silicon).
     - major
     - Sampling boost ends at 0.12 us with 50 uA; MNC2 holds MNC's drain in auto-zero.
     - row held_error
   * - 34
     - The datasheet gave latch nodes above vddl for a few ns, trim step about 1 mV.
     - minor
     - Corrected: above vddl each whole strobe after calibration; step 1.05 to 1.34 mV (model).
     - Not built yet (signoff/pending, margins).
