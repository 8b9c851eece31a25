Design notes
============

Each entry is a failure met while the channel was built, with its cause and the fix that is now in the
sources. Figures in the sections on the buffer, bias, comparator and benches are from the schematic, and
those in the Layout section from the extracted core unless marked schematic. Figures that describe a
failure come from the development decks of each block at the corner named, which are not kept. Figures
after a fix come from the whole `signoff run signoff/column.toml` of 2026-12-19 (first cut, schematic)
unless another run is named. The comparator and calibration entries from "Decision that follows the last
one" on come from `signoff sim` runs of 2026-12-20 of the channel, threshold and offset benches
(schematic), and the failures they describe from the same benches run on the sources before each fix.

Buffer core
-----------

- **Short mirror legs.** At L = 0.5 um, sg13_hv_nmos mirror legs with a 2 V drain carried about twice
  their current. The bias unit became 12u/1u, and the legs with high drains were narrowed.
- **Floating series midpoints.** The midpoints of the two-in-series half units (offset capacitor and half
  step) floated, and the operating point was singular. A small PMOS now resets them during ph_az.
- **Midpoint reset level.** Reset to vss, a midpoint swings to -vddl/2 when its plate falls and forward-biases
  its junction. Reset to vddl through an NMOS, the operating point did not converge. The reset is a PMOS in an
  nwell on vddl.
- **Kick when ph_f falls.** With 20/40 um SFB and SOUT the column jumped by 6 to 16 mV on opening, depending on
  level, because the fb-side charge of SFB lands straight on the column. SFB is now 4/8 um and opens a few
  nanoseconds after SOUT, and SOUT is 4/16 um. The spread of the end-of-slot error over 0.5, 1.5 and 2.5 V fell
  to about 0.6 mV at tt.
- **Loop gain.** With 0.5 um cascodes the low-frequency loop gain was about 60 dB at 0.5 and 2.5 V. MC and MNC
  at L = 1 um give 65 dB worst at tt.

Bias
----

- **Level-shifter latch.** The enable level shifter's load was first mirrored from the vbp diode, and it could
  latch with the vbp pull-up at start-up and leave every PMOS line dead. Its load is mirrored from vcp.
- **vcn sag when done rose (ff_hot).** The preamp line vbp was switched between the PMOS diode that also fed
  vcn's source and a pull-up. While en fell slowly, the pass device and the pull-up were both on, the diode
  node was pulled to 3.59 V, vcn dropped from 0.73 to 0.42 V during sampling, g was 23 mV high when SAZ
  opened, and slot 7 ended 70 mV off (residual 66.8 steps). vbp now has a diode of its own, switched at its
  sink, and the residual at ff_hot is 0.05 steps.

- **vbp line short of its unit current.** The sink of the new vbp diode was first copied from a leg narrowed
  for a 2.2 V drain, but behind the enable switch its drain sits near 0.5 V, so the vbp unit carried 1.63 uA
  instead of 2 uA at tt (operating points of bias alone at each corner). The sink is now a full unit, and the
  vbp diode carries 1.95, 1.83 and 2.04 uA at tt, ss_cold and ff_hot.

Comparator
----------

- **dec stuck at 0.** The NAND SR latch loaded the StrongARM outputs differently depending on its own state,
  which added millivolts of hysteresis. Equal inverters now sit between the latch outputs and a NOR SR latch.
- **Preamp outputs near the lv gate rating.** outp reached 1.32 V at tt when cmp_clk fell, and 1.39 V in an
  overload, because the precharge of the StrongARM's inner nodes kicked the preamp outputs through the input
  pair. The inner precharge was dropped, the input pair narrowed and the output precharge made weak.
- **Jump at the start of auto-zero.** The 384 fF input gates, left far from the outputs after power-up or an
  overload, shared their charge with the outputs at once (0.26 V). The auto-zero switches now close slowly,
  their gate charged by one vbp unit.
- **Overload level.** The tail current rose during an overload and the loads were in strong inversion (1.13 V
  at tt). A decoupling capacitor on vbp and wider 4u/4u loads bring it to about 1.06 V.
- **Preamp gain.** The first sizing gave a gain of 14. A smaller input pair and long loads with a
  cross-coupled pair at 0.85 of the diode give about 20.
- **Decision that follows the last one.** After a cold start the column sits about 0.49 V above in during
  slot 1, and the StrongARM decides on that overload. One inner node is left near 0 V and the other near
  1.3 V, and without a precharge they recover over microseconds, so the next decision leaned towards the
  last one. In the threshold bench without the fix, the threshold lay beyond -0.44 mV after "above" and
  beyond +0.44 mV after "below" at tt (the ends of its search). In the channel bench at tt, slot 2 kept
  bit 4 with the column 0.48 mV below in at the strobe, the search ended at code 16 and the residual was
  0.76 step. A PMOS between x1 and x2, on while cmp_clk is low, now equalizes the inner nodes between
  decisions. It acts on their difference only, so it brings back none of the common-mode kick for which the
  inner precharge was dropped. The channel at tt now ends at code 15 with a residual of 0.25 step, and at
  3.6 V and -20 C (process tt), where the first cut ended 1.0 to 1.5 steps off, at code 14 with 0.49 step.
  The threshold bench gives -0.03 mV at tt, +0.03 mV at ss_cold, -0.03 mV at ff_hot and -0.03 mV at 3.6 V
  and -20 C, after "above", after "below" and after the cold start alike, within the search's resolution
  of 62 uV.
- **Threshold after a small decision.** After a decision taken at 4 mV the threshold showed no memory, even
  before the fix above (-0.03 mV in all three approaches at tt). The threshold bench therefore approaches
  the threshold after an overload of 0.5 V of either sign, as the channel's first slot gives.
- **Random offset of the comparator.** Under mismatch the threshold has no memory (each sample gives the same
  threshold after "above", after "below" and after the cold start), but with the cross pair at 0.85 of the
  diode it spread with a sigma of 0.23 mV at tt, from -0.28 to +0.47 mV, and 7 of 20 samples lay outside
  ±0.25 mV. 3 sigma was 0.68 mV, against the 0.45 mV that the error budget gives the comparator's residual.
  These are development runs of the threshold bench with 20 fixed-seed samples at tt, which are not kept.
  With the mismatch of every comparator transistor switched off (mm_ok = 0) the spread vanished, with only
  the latch's switched off it was 0.17 mV, and with only the preamp's switched off 0.23 mV, so both halves
  contribute. The cross pair is now 0.92 of the diode, which raises the preamp's gain from 19.7 to 34
  (preamp bench at tt, 25.9 and 30.6 dB) and divides the latch's share accordingly. The phase margin of the
  auto-zero loop stays at 93.7 deg or more at the three corners, and the nominal threshold and the channel's
  figures are unchanged. With the same draw the sigma falls to 0.17 mV in each approach, from -0.22 mV to
  beyond +0.47 mV, with 2 of 20 samples outside ±0.25 mV. Sample 15 lies beyond the end of the search with
  either cross pair. 3 sigma is now 0.50 mV, still above the budget's 0.45 mV, and is not fixed further. In
  the offset bench the worst residual fell from 0.91 step (sample 11, which decided "below" in slot 6 with
  the column 0.28 mV above in) to 0.75 step, and sample 11 now ends at code 15 with 0.07 step.
- **Plate A on the held column.** Plate A left out when cmp_sel fell at 3.98 us and kicked the held column in
  every calibration slot (-0.15 mV in slot 2 at tt), in slots 7 and 8 as well, where the residual and the
  offset are read, although the product runs no comparator phases after calibration. Plate A's selection is
  now gated by en inside the preamp (a NOR of the inverted cmp_sel and hold), so plate A stays on in once
  done is high. In slot 7 of the channel bench the column no longer moves after the opening at 3.75 us
  (schematic). On the extracted core it drifts by about 0.13 mV over the hold in every slot, through the
  coupling of o (Layout, o beside the column's tracks).

Benches and logic
-----------------

- **Cold start.** The operating point of the unpowered channel failed on the floating series midpoints, and
  ngspice fell back to gmin stepping. The channel, sweep and offset benches start the transient with every
  node at zero (uic), which is also the power-up condition they are meant to show.
- **cal_slots read 1.** done was compared with half of vddl while vddl was still ramping. The measurement uses
  the final vddl and the last rising edge of done.
- **Injection on opening.** When ph_f falls, SOUT and SFB move the column by a level-dependent amount (whole
  run of 2026-12-19, with ph_f falling at 3.98 us: -0.57 mV at 1.5 V, +0.16 mV at 0.5 V and +0.43 mV at
  2.5 V at tt, 0.64 mV worst at ff_hot). The benches read the error at the end of the slot, so the figure
  includes it, and the row opening holds it to the 1.1 mV that the error budget gives it.
- **Decision before the opening.** The comparator decided at 3.90 us while SOUT and SFB were still closed, so
  the opening injection at the calibration level stayed outside every decision and the search centred on the
  wrong level (residual 0.88 step at tt in the whole run of 2026-12-19). ph_f now falls at 3.75 us,
  auto-zero ends at 3.45 us, plate A lands on out at 3.47 us and the strobe comes at 3.93 us, 180 ns after
  the opening. The preamp (τ about 30 ns) has passed the opening step by then, as the channel bench's
  preamp outputs show. The channel bench gives residuals of 0.25, 0.25 and 0.05 step and openings of 0.46,
  0.40 and 0.48 mV at tt, ss_cold and ff_hot. The settling window of the benches now ends at 3.75 us and the
  opening is read from 3.73 us.
- **Residual of the mismatch samples.** In the offset bench's 20 samples at tt the final codes are 15 and 16
  and the residuals run from 0.01 to 0.75 step, every sample within a step and done in slot 7. The worst
  samples (18 and 12) decided correctly in every slot. Slot 2 at code 16 with the half step lay just below
  in (-0.03 and -0.14 mV at the strobe), so the search had to stop at code 15, which lay 1.11 mV higher in
  sample 18 where the step measured from slots 2 and 3 is 1.01 mV. From slot 6 to slot 7 at the same code
  the held level then fell by 0.35 to 0.36 mV, where the half step alone is 0.47 step (a development
  transient of core and bias alone, code 16 at 1.5 V, done low against high, first cut), and from slot 7 to
  slot 8 it fell by a further 0.12 to 0.13 mV with code and input unchanged. The same drop from slot 7 to
  slot 8 shows in the nominal channel at tt. The held residual is therefore not centred within half a step,
  and the step from code 16 to code 15 is about 10% long. The cause of the short half step and of the drift
  is not found yet.
- **Loop bench servo.** Through 10 TOhm a servo could not move g against the simulator's node shunts, and a
  high-gain servo either failed to converge or settled with g above vdd, feeding the sink through SAZ's PMOS.
  The servo drives g through a 1e12 H choke from g's sampled level, with unity gain limited by tanh, and every
  node has 1 TOhm to ground (rshunt).
- **Threshold bench operating point.** The preamp's input gates have no DC path, and the first operating
  point of the threshold bench failed in gmin and source stepping and fell back to a transient start. The
  deck sets rshunt to 1 TOhm, as the loop bench does.
- **Channel target on a fresh clone.** Once the core was drawn, column.toml read every leaf from
  build/layout, but `make channel` still depended on the co-simulation library alone. On a fresh clone
  `make setup channel` stopped after 38 s with no figure ("there is no file build/layout/core.gds"), and
  `make check` hid it because it draws the layouts first. The channel and calibration-level targets now
  depend on every GDS named by their configuration's layout keys, and the records and the datasheet stop at
  once, naming the command to run first, when the whole runs they read are missing. tests/test_make.py
  runs `make -n setup channel` on a copy of the tracked files and fails when a layout or the library would
  not be built.
- **Loop bench operating point.** After the vbp sink was corrected, the first operating point of the loop
  bench (sampling state) failed at tt in gmin and source stepping, although the core does not use vbp. The
  bench now gives g and o a nodeset at their sampled level (vdd - 0.6 V), and all three corners converge.

Logic
-----

trim_sar is held to its rows by three command benches that run no analog corner. The logic bench runs it in
Icarus against a behavioural channel whose held error is offset - (code - 15.5)·step, plus half a step while
done is low, and whose comparator sets dec when that error is above its threshold. We expect the search to end
on the code whose held residual lies above threshold - step/2 and at most threshold + step/2, or on code 0 or
31 beyond the trim range. done must rise at the clk of slot 7. Counted from the release of rst_n this is the
sixth rising clk edge, because the clk of slot 1 comes before the release. The bench also checks the reset
values, the code under trial in each of slots 2 to 6, and that trim and done stay put after done while dec
keeps toggling.

The cases cover:

- offsets from -20 to +20 steps in tenths of a step, 1% of a step either side of every boundary, the centre
  of every code and 100 steps beyond each end,
- steps of 0.9, 1.0 and 1.31 mV (vddl at 1.08 V, nominal, extracted at ff_hot),
- comparator thresholds of 0, ±0.25 and ±0.45 mV (the threshold rows and the 3σ budget),
- a first decision of 0, 1 or unknown, which must be discarded,
- a reset at 150 ns (clk high) and at 2 us of each of slots 1 to 11, after which the search restarts from
  10000 and ends right.

The reset test drives every input unknown, then floating, pulls rst_n low while clk and dec are still
undriven, and checks that trim and done are known under reset and through ten slots of a search whose first
decision is unknown.

The flow (flow/run.sh) runs the kit's stock OpenROAD flow into build/flow with the slow and fast Liberty
corners of the kit, and then times the routed netlist with its extracted parasitics in OpenSTA, one corner at
a time, with a 5% derate early and late. The period is the 4 us slot. dec is required 0.1 us before the
clk edge that takes it, and trim and done 0.3 us after their edge, so that they settle while ph_s is high.
Synthesis gives 44 cells with 12 flip-flops, placed at 25% utilisation. A run takes about a minute on two
cores.

The figures below come from the whole run of 2026-12-20 (CI on a clean clone). The logic rows are the
RTL in Icarus, and the flow rows the routed netlist with its extracted parasitics.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - where
   * - logic_bench
     - 0 failures in 7,581 cases
     - Icarus
   * - logic_reset
     - 0 unknown outputs in 44 checks
     - Icarus
   * - logic_setup
     - 99.22 ns
     - slow corner, dec to trim[0]
   * - logic_hold
     - 0.129 ns
     - fast corner, trim[1] to itself
   * - logic_routed
     - 0 violations
     - detailed router

- **Hold on the outputs.** With a minimum output delay of 0 and 0.2 ns of clock uncertainty for hold, the
  first run left 0.08 ns of hold slack on trim[2] at the fast corner, and the flow had put 23 delay cells
  into the flip-flop loops. The outputs need no hold, because ph_s has been high since 0.1 us before the
  clk edge. The SDC now gives them a minimum delay of 100 ns and a hold uncertainty of 0.05 ns, and no
  delay cell is left.
- **Empty router report.** The detailed router writes an empty DRC report when routing is clean, so an
  empty file does not show that the route finished. flow/figures.py counts the report's entries and fails
  unless the router's log reaches the end of detailed routing with the same count.
- **Check of the code under trial.** The bench's first cut compared only the bits from the trial bit up,
  so a search that set a lower bit early would have passed. It now compares the whole code. Edited copies
  of trim_sar (done a slot early or late, one bit's sense inverted, first decision kept, next trial bit
  not set, another reset code) each failed every case, and a register left without reset failed the reset
  test.

The planted fault done_slot_early sets done while bit 0 is still under trial. Applied by hand to a copy, it
made the logic bench report 7,581 failures in 7,581 cases, where the clean sources report none.

Crossed corners
---------------

The locked corners pair the slow process with the low supply and cold, and the fast process with the high
supply and hot. signoff/crossed.toml adds the crossings that the specification's ranges allow (3.0 to 3.6 V,
-20 to 85 C, vddl 1.08 to 1.32 V) as corners of its own, with vddl at the end that goes with vdd.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - vddl (V)
     - res, cap, hbt
   * - ss_cold_high
     - ss
     - 3.6
     - -20
     - 1.32
     - wcs
   * - ff_hot_low
     - ff
     - 3.0
     - 85
     - 1.08
     - bcs
   * - sf_cold, fs_cold
     - sf, fs
     - 3.0
     - -20
     - 1.08
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 3.6
     - 85
     - 1.32
     - typical
   * - ss_cold_bcs
     - ss
     - 3.0
     - -20
     - 1.08
     - res and cap bcs
   * - ss_hot_bcs
     - ss
     - 3.0
     - 85
     - 1.08
     - res and cap bcs
   * - ff_hot_wcs
     - ff
     - 3.6
     - 85
     - 1.32
     - res and cap wcs

Slow transistors with fast passives are kept at the low supply and at both temperatures, because headroom is
least when cold and loop gain is least when hot. The other ends were tried with the loop bench while the
corners were chosen (development runs, schematic, not kept): ss with bcs passives at 3.6 V and -20 C gave
64.9 dB and 0.78 mV, and ff with wcs passives gave 63.9 dB at 3.0 V and 85 C and 65.1 dB at 3.6 V and -20 C.

The configuration runs the short benches (loop, preamp, threshold and the core alone) against the project's
limits: phase margin at least 50 deg, loop_pm_first and loop_pm_sampling at least 45 deg, loop_out_dc at most
10 mV, preamp margin at least 50 deg, each comparator threshold within +-0.25 mV, and the core's untrimmed
error at most 10 mV. The core is the extracted layout, as in column.toml. Its whole run in the CI run of
2026-12-20 took 2 minutes on 8 cores and ended in SIGNOFF PASS. The channel bench is too long for CI, so it
was run once at each crossing with `signoff sim` on the final sources (extracted core, 2026-12-20) and is not
part of CI.

.. list-table::
   :header-rows: 1

   * - corner
     - pm, pm1, pm_s (deg)
     - loop gain (dB)
     - out_dc (mV)
     - preamp pm (deg)
     - threshold (mV)
     - core alone (mV)
     - error (mV)
     - settle (us)
     - residual (steps)
     - opening (mV)
     - g_high (V)
     - cmp_peak (V)
     - untrimmed (mV)
   * - ss_cold_high
     - 92.2, 97.3, 91.7
     - 60.2
     - 0.42
     - 94.2
     - within 0.03
     - 1.40
     - 1.62
     - 1.24
     - 0.25
     - 0.81
     - -0.19
     - 1.11
     - 1.17
   * - ff_hot_low
     - 91.9, 94.4, 97.1
     - 55.2
     - 4.05
     - 94.6
     - within 0.03
     - 3.28
     - 1.87
     - 1.35
     - 0.09
     - 0.82
     - 0.09
     - 0.97
     - 2.50
   * - sf_cold
     - 92.7, 98.5, 91.4
     - 60.2
     - 0.34
     - 94.9
     - within 0.03
     - 1.95
     - 1.70
     - 1.24
     - 0.36
     - 0.59
     - -0.10
     - 1.03
     - 0.05
   * - sf_hot
     - 91.8, 95.9, 95.3
     - 58.3
     - 1.83
     - 94.4
     - within 0.03
     - 4.39
     - 1.49
     - 1.35
     - 0.08
     - 0.54
     - 0.06
     - 1.08
     - 4.17
   * - fs_cold
     - 92.6, 98.2, 91.3
     - 60.1
     - 0.33
     - 94.8
     - within 0.03
     - 2.01
     - 1.77
     - 1.24
     - 0.29
     - 0.63
     - -0.16
     - 0.93
     - 0.04
   * - fs_hot
     - 91.8, 95.6, 95.2
     - 58.2
     - 1.98
     - 94.3
     - within 0.03
     - 4.41
     - 1.50
     - 1.35
     - 0.02
     - 0.58
     - -0.00
     - 1.02
     - 4.18
   * - ss_cold_bcs
     - 92.6, 97.6, 91.6
     - 58.4
     - 0.63
     - 95.3
     - within 0.03
     - 2.02
     - 1.85
     - 1.26
     - 0.24
     - 0.59
     - -0.18
     - 1.07
     - 0.16
   * - ss_hot_bcs
     - 91.5, 93.3, 96.7
     - 54.7
     - 4.72
     - 96.2
     - within 0.03
     - 3.78
     - 2.07
     - 1.37
     - 0.37
     - 0.81
     - -0.03
     - 1.06
     - 3.06
   * - ff_hot_wcs
     - 91.9, 96.5, 94.4
     - 59.9
     - 1.11
     - 94.3
     - within 0.03
     - 5.06
     - 1.87
     - 1.33
     - 0.50
     - 0.73
     - 0.07
     - 1.00
     - 4.76


The threshold column gives the largest of the three approaches, which the bench resolves to 62 uV. The core
alone is the row core_untrimmed_error. Calibration ended in 7 slots at every crossing.

- **Buffer and bias.** Every crossing meets every row, and no device of the core or bias was changed for
  them. Loop gain is least at 2.5 V at the hot crossings with the low supply, below the 60 dB that the plan
  asks of ss_cold. With the first cut (schematic) it was 57.95 dB at ss_hot_bcs and 58.7 dB at ff_hot_low,
  and the code sweep at those corners stayed within 1.24 and 1.52 mV (`signoff sim` of the sweep bench,
  2026-12-20, schematic). On the extracted core the loop gain is lower again (Layout, loop gain), and the
  error in the table above keeps more than 2.9 mV of margin.
- **First decision at ss_cold_high (first cut).** The search kept bit 4 in slot 2 with the column 0.55 mV
  below in, then cleared every lower bit and held code 16, 1.13 mV off (1.04 steps). The preamp was right
  (outp 10 mV below outn at the strobe), but the StrongARM's inner nodes x1 and x2 still held 1.08 and
  1.42 V from the overload of slot 1, so x1, which started lower, pulled lo1 down first. A development run
  of the channel bench to 12.4 us with the latch nodes saved showed this (schematic, not kept). It is the
  memory of the design review's finding 10, and the equalizer between x1 and x2 (Comparator, "Decision that
  follows the last one") removed it: the residual at ss_cold_high is now 0.25 step.
- **Level-shifter kick in the first slot after calibration.** The channel at ss_hot_bcs ended slot 7 with a
  residual of 0.94 step, 0.6 mV above slot 8, which keeps the same code with the input one LSB higher. en falls at the clk of slot 7, inside the
  sampling window, and the enable level shifter's 2u/8u load, whose gate is vcp, kicked vcp by 2.7 mV at
  the end of sampling, which left g 0.22 mV low (a hand run of the channel deck to 28.6 us with the bias
  lines saved, extracted core). The load is now 0.5u/2u. It carries 0.04 to 0.19 uA more than the old one
  (operating points of bias alone with en high at tt, ss_cold and ff_hot, schematic), and enable_n still sits
  within 2.3 mV of vss. The residual at ss_hot_bcs is now 0.37 step.
- **Latch inner nodes above vddl.** At ss_cold_high (vddl 1.32 V) x1 and x2 reach 1.38 V at each strobe
  (the threshold deck run by hand with the latch nodes saved, comparator schematic), 60 mV over the sg13_lv
  supply for a few nanoseconds; with the first cut they reached 1.42 V after the overload. No row watches the
  latch's inner nodes; the datasheet's limitations give the figures of the extracted channel.
- **Latch inner nodes above vddl after calibration.** Once the preamp outputs are clamped to vss the input
  pair stays off through the strobe, so nothing holds lo1, lo2, x1 and x2 while cmp_clk is high. Each rise
  of cmp_clk lifts them above vddl and they stay there until it falls, for the whole 40 ns strobe of every
  slot in which cmp_clk runs, lo1 and lo2 at up to 1.70 V at ff_hot (waveforms of a development run of the
  offset deck to slot 11, extracted channel; the coupling path was not probed). Not fixed; it stands in
  signoff/pending under margins.

Layout
------

The core is drawn by layout/core.tcl from the kit's Magic generators and checked by
`signoff run signoff/core.toml`. Figures in this section come from the extracted core unless they
are marked as schematic. The core-alone figures are from `signoff sim signoff/core.toml core_slot`,
the channel figures from `signoff sim signoff/column.toml channel`, both on the layout of the
commit that names the fix.

- **Generated cells merged.** Magic names a generated device cell by a short hash of its parameter
  values. The 8 um two-finger SOUT PMOS and the 4 um dummies got the same name, both were drawn into
  one cell, and the first extraction found vdd shorted to six ports. The script renames every
  generated cell before it makes the next one.
- **No Vmim in the trim unit (MIM.h).** With its default 0.2 um inset of the MIM contact, the
  generator leaves 0.75 um for the Vmim array at a 1.15 um plate, too little for one 0.42 um via
  inside 0.36 um of MIM, so no via was written. The unit is generated with the inset at zero.
- **Gate contact beside narrow diffusions (M2.b, M1.b, M1.d).** At 0.5 um (lv) the generator's gate
  Metal2 pad came within 0.12 um of the source and drain Metal2, and the 0.3 um reset PMOS had its
  poly contact 0.16 um from its source and drain Metal1, which were also under the M1.d area. Gates
  are now contacted through a Metal1 stub and a via 0.5 um below the poly contact, the reset PMOS
  gets a larger gate-to-contact distance, and narrow contacts get more Metal1.
- **Via enclosure under the trim units (M5.c1, TV1.d, TM1.a).** Six M4 tracks under a column put the
  outer vias past the bottom plates, so a column now takes at most five tracks, centred. The
  TopMetal1 of the series units is wide enough to enclose TopVia1 by 0.42 um.
- **Estimated wire loads.** LVS refuses the ideal capacitors of the schematic's wire-load estimates,
  so they have left cells/core.spice. The extracted netlist carries the wiring in their place.
- **Untrimmed error moving with the level.** In the first extraction the core alone at its start
  code ended 2.8 mV high after a falling full-scale step and 5.3 mV low after a rising one (tt),
  against -0.6 and -0.5 mV on the schematic. Hand runs of the bench's deck with the extracted
  capacitors removed net by net showed two causes. The ph_b, vbnb, vbn and vcn tracks ran side by
  side for 60 um in the output row's gate channel (7.7 fF from ph_b to vbnb and to vcn), and g was
  coupled to az, o and fb (2.9, 0.8 and 0.9 fF) by neighbouring tracks and by the long parallel
  Metal2 of SAZ. The bias lines now keep an empty track from anything that switches, the ph_b, vcn,
  vcp and az spines stand beside their devices, g takes a track that no other riser crosses, the
  devices of a row are aligned at the top, SAZ stands at the row end beside the phase inverters, and
  SAZ has no Metal2 along its source and drain. g to az is now 1.2 fF (1.3 fF after o moved, below), and apart from s, whose
  coupling only adds to CS, no other net that follows the output level couples 0.1 fF to g.
- **g beside the half step plate.** The g spine first ran 1 um from the plate_half spine for 30 um
  (2.5 fF, enough to make the half step more than a whole step). g now drops between CS and CG, and
  the plate spines stand 2 um apart.
- **Series midpoints loaded by wiring.** With the upper units of the two series pairs inside the
  array, each midpoint reached its reset PMOS over column tracks, buses and spines, and carried 12 to
  17 fF, half of it to switching plates (4.6 fF from the half step midpoint to plate_offset). The
  half step shrank to about 0.2 of a step. Each pair now stands on its own below a CS column, right
  above its reset PMOS at the end of the logic row, and the midpoints carry about 4 fF. The two
  grid places are taken by dummies tied to the ring.
- **Edge units heavier.** Units next to the dummy ring (bottom plates on g) had about 0.2 fF more to
  g than inner units, which made bit 4 about 0.4 LSB heavier than the lower bits together. The ring
  stands 1 um farther out, and the places along it are shared out in proportion to each bit's size.
  Estimated from the extracted capacitances, the differential nonlinearity is now within 0.12 LSB
  at every bit transition.
- **Trim unit larger than drawn.** TopMetal1 cannot be narrower than 1.64 um, so it overhangs every
  1.15 um unit onto its bottom plate. Extraction gives each unit about 0.42 fF to g beyond the
  cap_cmim model (0.47 fF under a TopMetal1 sheet, which is now a strip a row), and the step
  measured in the channel is 18 to 26% above the schematic's. This costs nothing but a larger trim
  range, since the residual is counted in steps measured in the same run.
- **Half step a third of a step.** The half step, two units in series, gains less from the overhang,
  and its midpoint carries about 3 fF of its own (2.1 fF of it to vss over the drop to its reset),
  so it came to about 0.32 of a step (estimated from the extracted capacitances: 2.58 fF on top,
  2.66 fF below, 3.1 fF at the midpoint, against a 2.59 fF unit). The calibrated residual then lies
  between -0.32 and +0.68 step before the comparator's own error, and at ss_cold, where the first
  comparator's memory added its own error, it ended 1.16 steps off (channel on the extracted core). The lower capacitor of the half
  step is now 1.15 x 2.3 um, two units in one plate. The core alone at its start code (core_slot deck
  run by hand at tt with done low against high, extracted) now moves by 0.52 mV with the half step,
  0.44 of the 1.18 mV step. On the schematic, without the midpoint wiring, the same pair is 0.67 of a
  unit. With the comparator's equalizer as well, the residual on the extracted core is 0.12, 0.32 and
  0.29 step at tt, ss_cold and ff_hot (whole run of 2026-12-20).
- **o beside the column's tracks.** With ph_f ending at 3.75 us the column holds for 250 ns, while
  the stage output o, left without load and loop, drifts. In the first layout o ran on the M3 track
  between fb and out in both switch rows and on the M4 spine between them in the field, 13.4 fF
  from o to the column node (fb and out are one node in the channel), and the row opening read 1.24,
  1.06 and 1.23 mV at tt, ss_cold and ff_hot against its 1.1 mV (same run as above). o now takes the
  lowest track of the switch rows, next to az, which is o in the channel, and its spine stands
  between vss and vdd. o couples 4.1 fF to the column, and the opening at tt is 0.62 mV.
- **Loop gain lower than on the schematic.** SAZ, open during the feedback phases, still couples g to
  az (o in the channel) by 1.3 fF through its source and drain Metal1, and g by 3.1 fF to x. g is the
  high-impedance node of a capacitive divider, so the coupling closes an inner loop from o to g that
  caps the loop gain near CS/Cgo. The low-frequency loop gain at 1.5 V fell from 72.7 to 63.1 dB at tt
  (hand runs of the loop bench's deck, schematic against extracted core), and the worst over 0.5 to
  2.5 V is 59.5, 61.2 and 56.2 dB at tt, ss_cold and ff_hot, against 65.2, 67.6 and 60.1 dB on the
  schematic (whole run and schematic runs of 2026-12-20), below the plan's 60 dB. The same coupling moves the output with its
  level, so the sweep spreads over 2.2 mV at tt (+0.74 mV at 0.5 V to -1.41 mV at 2.5 V) against
  1.0 mV on the schematic (same runs). Not fixed: function and error keep a margin of more than 2 mV at every
  corner. A series pair for SAZ with its midpoint held while open would remove the path.
- **Bias for the core-alone bench.** Listing the bias block in signoff/core.toml with an empty
  layout let the bench run, but the row was then judged as met on the schematic only. The deck now
  includes cells/bias.spice itself as the core's fixture, and signoff notes its 21 devices as kit
  devices in no layout.

The extracted core in the channel bench (whole run of 2026-12-20), against the schematic of the same
sources (`signoff sim --schematic` of the same day, without the estimated wire loads):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - schematic tt, ss_cold, ff_hot
   * - error_mv
     - 1.41
     - 1.16
     - 2.05
     - 0.90, 0.50, 1.21
   * - settle_us
     - 1.28
     - 1.24
     - 1.36
     - 1.26, 1.23, 1.33
   * - residual_steps
     - 0.12
     - 0.32
     - 0.29
     - 0.09, 0.38, 0.56
   * - opening_mv
     - 0.62
     - 0.56
     - 0.57
     - 0.47, 0.42, 0.50
   * - step_mv
     - 1.18
     - 1.04
     - 1.31
     - 1.00, 0.89, 1.05

The core alone (core_slot, start code, half step off) ends 1.67, 1.33 and 5.91 mV from the input at
tt, ss_cold and ff_hot in the same whole run. The drawn core is 128.45 x 229.65 um (29,500 um2), with
1,174 fF of extracted wiring capacitance.

Datasheet benches
-----------------

The supply-step and load benches run the core and bias alone at code 16 with done high, on the extracted
core. Every whole run measures them, because stretch rows without a limit use their figures, and the
datasheet gives those of the last run. The notes below come from `signoff sim` runs of 2026-12-20 at the
corner named.

- **Falling step from a short first slot.** In the first version of the load bench the falling full-scale
  step came in slot 2, right after the cold start. Slot 1 ends at 2.08 V instead of 2.5 V at tt, so the
  step was 0.4 V short, and the heavy loads looked faster than they are (2k/10p 1.33 us and 900 Ohm/12 pF
  1.60 us at tt, against 1.71 and 2.21 us from a settled 2.5 V). A second slot at 2.5 V now comes before
  the falling step. Why the core lands short in its first slot was not looked into. The channel discards
  the first decision, and its first step comes long after.
- **Reference slot still drifting.** With slot 2 as the reference, the end-of-slot level still moved by
  20 uV from slot 2 to slot 3 and by 34 uV from slot 3 to slot 4 with nothing changed (tt). A 50 mV step of vddl moves the next slot
  by about 30 uV, so the next-slot figure was as large as that drift. The supply steps now come after
  three settling slots, and the levels from slot 4 on agree within 7 uV (a development run with no steps,
  ten slots at tt).
- **Phase lines on a stepped supply.** The core-alone bench of signoff/core.toml drives the phases from
  fixed sources at {vdd}, which would leave the switch gates at the old level after a vdd step. The
  datasheet benches drive each phase line from the vdd node through 1 kOhm, as the channel's line
  drivers do, and tie trim4 and done to vddl through 1 kOhm.

Model
-----

The model in model/ evaluates the charge that g holds from the moment SAZ opens to the end of the
feedback phase. For a level V, a code and the state of the half step it gives::

    Vout - Vin = (Ctot·ΔVg - Σ C_gn·ΔV_n) / CS + (Vs - Vin) + opening(V) + trim(code, done)

where the sum runs over every net n that couples to g. Its parameters come from block simulations that
the model bench (row model) runs at its own corner on the extracted core, with the bias and the comparator
as schematics:

- The held state is read in a transient of core and bias with the comparator as load, two warm-up slots
  and then one slot at each of the nine sweep levels (code 16, done high). en falls and the comparator
  phases stop as they do in the channel at the end of calibration. g, s and every net around g are taken
  12 ns after SAZ opens, before ph_s falls.
- The end state is an operating point of the feedback phase at each level, with g set by the loop bench's
  servo, so ΔVg is the finite-gain term and ΔV_n carries the g-to-az coupling.
- Capacitances are read from the extracted netlist, with cap_cmim at the area capacitance of the corner's
  cap section. The series midpoints float once ph_az falls, and their moves are solved from charge.
- The bit weights and the half step are differences of operating-point pairs at 1.5 V.
- opening(V) is the column's move from 3.73 us to the end of the slot in the same transient.
- The comparator's threshold comes from the threshold deck after a cold start (four halvings).
- The sampled noise of g and of the preamp's input gates is an estimate from .noise.

The transistor sweep runs in the same bench. The model is evaluated at the transistors' final code and
also predicts its own code from its untrimmed error, the half step and the threshold. The figures below
come from the whole run of 2026-12-20 (CI on a clean clone, extracted core) and from `make linearity` and
`make calibration` on that run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - error_mv (worst model against transistors over the nine levels)
     - 0.26
     - 0.26
     - 0.30
   * - code, model_code
     - 17, 17
     - 16, 16
     - 19, 19
   * - untrimmed error at code 0, half step off (mV)
     - 19.82
     - 16.90
     - 24.95
   * - mean step, half step (mV)
     - 1.19, 0.55
     - 1.05, 0.50
     - 1.34, 0.61
   * - SAZ as it opens, sampling left unsettled (mV)
     - 0.38, -0.93
     - 0.26, -0.80
     - 0.60, 0.17
   * - finite gain at 0.5, 1.5 and 2.5 V (mV)
     - 0.90, 0.74, 0.47
     - 0.29, 0.17, -0.04
     - 2.35, 1.89, 1.29
   * - s against in as SAZ opens, at 1.5 V (mV)
     - 0.45
     - 0.59
     - 0.41
   * - opening at 0.5, 1.5 and 2.5 V (mV)
     - 0.62, 0.37, -0.19
     - 0.57, 0.26, -0.41
     - 0.58, 0.43, -0.06
   * - sampled noise of the buffer, estimate (uV rms)
     - 143
     - 127
     - 163
   * - sampled noise of the comparator, estimate (uV rms)
     - 165
     - 144
     - 190
   * - offset sigma after trim over 1000 channels (mV)
     - 0.42
     - 0.37
     - 0.54
   * - worst residual, share above one step
     - 1.06 steps, 0.2 %
     - 1.06 steps, 0.5 %
     - 0.90 step, 0

The linearity record puts the 256 panel codes at the transistors' final code through the model, which
interpolates its terms linearly between the nine levels. The worst error is 1.67, 1.20 and 2.25 mV at tt,
ss_cold and ff_hot, the INL 0.03 to 0.06 LSB and the DNL below 0.002 LSB. The calibration record draws
1000 channels, each with the cap_cmim mismatch of every trim unit and of the offset capacitor, a static
random offset of the buffer and of the comparator, and a fresh draw of both noise estimates at each
decision. The two static terms are the sigmas of the same whole run's tt samples (rows
offset_sigma_untrimmed, 0.33 mV, and threshold_sigma, 0.17 mV), taken at every corner. The untrimmed
sigma of the transistors already holds the offset capacitor's mismatch, so that part is counted twice,
which is small against the rest.

- **Channel draw without transistor mismatch.** The first record drew only the capacitor mismatch and
  the noise, so nearly every channel ended on the same code and the offset sigma after trim came out at
  0.14 mV at ss_cold, set by the noise alone. The comparator's random offset, the largest part of its
  residual, was missing. The record now takes both static sigmas from the whole run, and the stretch row
  threshold_sigma runs the threshold bench on 20 mismatch samples in every whole run for it. The model
  bench's own draw in CI (figures spread_*) still has no transistor mismatch, because a bench reads no
  other bench's results.
- **Sampling not settled when SAZ opens.** The first model took g's sampled level from an operating point
  of the sampling phase and SAZ's charge from g's jump across its opening. At 0.44 us g is still rising
  after the boost (3.6 mV in the last 90 ns at tt), and the level that g holds differs from the operating
  point by +0.32 mV at tt and -0.14 mV at ff_hot. The model now starts from the transient's state just
  after SAZ opens.
- **Offset on s.** While g settles, CS draws its charge through SIN and the 10 kOhm source, so s sits about
  0.45 mV above in when SAZ opens (tt). With the held state from the transient but without this term, the
  model read 0.43 mV below the core's own transient at every level (tt). The first model, which had
  neither, stood 1.43 mV from the transistor sweep at ff_hot (row model missed). The held s is now a term
  of its own, and the model meets the core's transient within 0.06 mV at every level.
- **Comparator noise read on the gate.** The noise of the input gate alone came to 0.46 mV rms at tt, most
  of it above 700 MHz. That is the noise of the plate's own switch, which the gate follows through the input
  capacitor and which is not held when auto-zero ends. The deck now reads each gate against its plate.
- **Comparator as load.** The channel's comparator loads in and out after calibration. Added to the block
  decks, it brought the model about 0.05 mV closer to the sweep at tt and ff_hot (block runs against the
  same sweeps).
- **First level after calibration.** At ff_hot the sweep's slot 8 (0.5 V after 1.5 V) lay 0.80 mV above
  the model, while every other level lay within 0.29 mV. Letting en fall during the warm-up, as it does in
  the channel, did not change this. The cause is the comparator. Its phases still run in slot 8, the last
  slot of the calibration window, and an auto-zero with en low leaves the input gates near 0.7 V. When in
  falls by 1 V the gates go to -0.27 V and recover slowly at 85 C (-0.24 V 1 us later), and the charge
  that they draw through the input capacitors flows through the 10 kOhm source, so s sits 0.86 mV above
  in as SAZ opens, against 0.41 mV at the other levels. The block transient now runs the comparator phases
  up to the end of its first level, and the model meets slot 8 within 0.30 mV. After calibration the
  gates keep the level of the last auto-zero, so a later fall of in by more than about 0.7 V below the
  level of that slot can pull them below vss in the same way. No bench reads that case.
- **SAZ's dummy as the planted model fault.** Wiring the g-side PMOS dummy of SAZ to ph_az_n moves the
  untrimmed error of the core alone by about 6.6 mV at tt, to 8.2, 6.4 and 9.1 mV at tt, ss_cold and
  ff_hot, still under the 10 mV of the row core_untrimmed_error, and the calibration trims it away. The
  planted fault is therefore the offset plate's driver taking bit4_n at its gate
  (tests/faults/offset_plate_input.patch). It moves the core alone to 37.1, 33.6 and 39.0 mV, and in the
  model bench at tt the untrimmed error moves from 19.82 to 1.55 mV and the mean step from 1.19 to 1.42 mV,
  with transistors and model both ending at code 1 (0.24 mV apart).

Whole channel drawn
-------------------

The comparator was redesigned on its schematic and then drawn with the latch and the bias, so that every
bench of the column runs on the extracted channel. Figures marked "development run" come from `signoff sim`
runs of 2026-12-20 of the block's own bench at the corner named, on the sources before each fix. Figures
after a fix are from the same benches on the final sources, schematic unless marked extracted.

Comparator residual
~~~~~~~~~~~~~~~~~~~

- **Random offset over its budget.** The first cut's threshold sigma was 0.166 mV (20 samples at tt), and
  that figure was clipped, because the threshold bench searched only +-0.5 mV and one sample lay at the end.
  With the search widened to +-1.5 mV, mismatch in the latch alone gave 0.136, 0.151 and 0.181 mV at tt,
  ss_cold and ff_hot (20, 10 and 10 samples), and mismatch in the preamp alone 0.111 mV at tt. Both shares
  are offsets divided by the gain ahead of the latch (34), so larger input capacitors could not reach the
  0.10 mV line. The preamp now has two stages inside one auto-zero loop. A low-gain first stage (96u/0.5u
  pair on 32 uA, diode loads, gain about 3) sits ahead of the old stage (gain about 30), and azp and azn
  still close the loop at the second stage's outputs, so the loop gain is 40 dB and both stages' offsets
  and the latch's are divided by about 100. Threshold sigma is now 0.048, 0.045 and 0.057 mV (schematic,
  20 samples at each corner).
- **Weak first stage.** A 16u/1u first pair ran at gm/Id 9.6 and gave a stage gain of 2 (loop gain 35 dB).
  The pair became 96u/0.5u on twice the current.
- **Slow comparing state.** With 4u/4u second-stage loads the output time constant was 74 ns. The loads are
  3u/3u (57 ns at tt). 2u/2u was faster (38 ns) but added about 8 uV of noise, so 5% of a step is still
  left at the strobe, as in the first cut.
- **First pair out of saturation.** A 48 uA first tail, or 4u/3u first loads, left M1 with 0.175 V of
  drain-source voltage against 0.137 V of saturation voltage at ff_hot, and the 48 uA tail cut the loop
  gain to 36 dB. The tail stays at 32 uA with 6u/3u loads (0.277 V).
- **Noise over its line with 3 pF plates.** The input-referred noise was 88 uV at ff_hot with 3 pF plates.
  They are now 4 pF a side, four 1 pF plates each, and the second pair is 16 um2 for its flicker noise. A
  cross pair of 0.5 in the first stage lowered the preamp's own noise but raised the gates' kT/C, and was
  dropped. The estimate is 67, 60 and 77 uV rms at tt, ss_cold and ff_hot (model bench, schematic).
- **Noise of the bench counted.** The first noise deck counted the 10 kOhm input source and the column's
  resistors (16 to 18 uV each). They are noiseless in that deck, so the figure is the comparator's own.
- **Threshold read during auto-zero.** After a warm start the gates begin near 0 V and recover from below
  with a time constant of about 240 ns at ss_cold, and the plates' current through the 10 kOhm source moved
  in by 0.23 mV while the bench read out - in during auto-zero. The rows read -0.245 mV there, while the
  level at which dec flipped was within 23 uV of zero. The bench now reads out - in just before the strobe
  (7.880 to 7.925 us), while plate A sits on out, which is the level that the latch decides on.

Input plates after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Gates below vss after calibration.** Both plates stayed on in once done was high. A full-scale fall of
  in then pulled the floating gates to -0.30 V at tt and -0.55 V at ff_hot (channel bench, development
  runs), and the channel calibrated at 2.5 V ended slot 9 at 0.5 V 5.19 mV off at ff_hot, 1.4 mV more than
  the later slots at the same level, because the gates' junctions drew on in through its source. Both
  plates now go to vss and the auto-zero switches stay closed onto the clamped outputs while hold is high.
  The lowest gate after done is -0.038 V worst (row input_gate_low, extracted channel), and calibrated
  at 2.5 V the channel's worst error is 3.71 mV at ff_hot (`make calibration-level`, extracted channel).
- **Gates dipped as the plates fell.** With plain switches to vss the plates fell faster than the auto-zero
  path could hold the gates, which dipped to -0.22 V at done. The plates now fall through weak 0.5u/10u
  switches (-21 mV at tt).
- **Dummies kept switching.** The auto-zero dummies followed cmp_az after done and kicked the gates by
  +-19 mV. They are driven from the inverse of az_on, which hold keeps still.
- **Plate A could join in to out.** The plate's in switch now waits for its out switch to open (a
  three-input NOR of cmp_sel, sel_on and hold).

Calibration level
~~~~~~~~~~~~~~~~~

- The error after a calibration at either end of the range is the spread of the finite-gain error over the
  level, seen from the other end. Calibrated at 0.5 V the worst error is 1.45, 2.19 and 3.26 mV at tt,
  ss_cold and ff_hot, and calibrated at 2.5 V 1.90, 2.12 and 3.71 mV (`make calibration-level` on the
  extracted channel, 2026-12-20). Both are inside the 5 mV limit at every corner. The two benches cost
  2,100 CPU-seconds on this host, so they are a recorded make target and not part of CI.
- **Slot 7 disturbed by the release of the comparator.** done rises at 0.1 us of slot 7, while the buffer
  samples. hold then rose over about 350 ns through its ratioed pull-up, and the weak vss switches of both
  plates conducted while the in switches were still closed. At ff_hot in dipped by 125 mV at 0.21 us
  through its 10 kOhm source (268 mV calibrated at 0.5 V), g sat 2.9 mV (8.9 mV) above slot 8 at 0.3 us,
  and slot 7 ended 0.23 mV (1.32 mV) below slot 8 at the same code. The residual rows read slot 7, so the
  channel calibrated at 0.5 V read 1.149 steps at ff_hot. A slower pull-up of az_on (XMonk 0.5u/40u)
  had left the dip unchanged and driven the gates to -0.59 V.

  Making hold wait for cmp_az alone (XMhp's gate on az_b and a keeper on hold_b) moved the release to
  2.0 us, inside ph_f, where a dip of in of 354 mV no longer reached the column. Slot 7 still ended
  1.34 mV below slot 8 at ff_hot (channel bench, schematic preamp), because the plates stayed on in while
  the preamp settled after its bias turned off with en. in was 1.0 mV lower than in slot 8 as SAZ opened
  and took about 2 us to recover. The release now has two steps:

  - A second ratioed inverter of en drives rel. It has the same 0.5u/20u pull-up as hold but only the in
    switches and one inverter as load, so it reaches half of vdd 60 ns after done rises (20 ns on the
    schematic) and opens the in switches of both plates (plate A through the NOR that makes a_on).
  - hold closes the vss switches and the clamps only when cmp_az rises at 2.0 us, and a 0.5u/20u keeper
    on hold_b holds it high after cmp_az falls. XMhn still resets hold through both pull-ups, to 2.8 mV
    at ss_cold (schematic). The 0.5u/20u pull-up keeps its gate on vss behind a 0.5u/0.4u switch on
    az_b. With the long device's own gate on az_b, its channel charge lifted hold 0.39 V above vdd for
    600 ns each time cmp_az fell in slots 7 and 8 (ff_hot, extracted). hold still moves by 0.27 V at the
    edges of cmp_sel in those slots, through 15 fF of wiring to sel_b, and is back within 0.1 V in 70 ns.
  - The auto-zero switches close on rel instead of hold. Gates that float with their plates follow the
    first tail down as the bias turns off (pa reached 0.53 V and the gates -0.18 V by 2.0 us), and the
    vss switches then pulled the gates to -0.49 V at tt (schematic), below the -0.3 V of input_gate_low.

  The figures below are from `signoff sim` runs of 2026-12-20 on the extracted channel. Before the fix
  the sources of 10c02eb ran through a copy of each deck that also saves in, pa and pb. After the fix
  the sources of 3a38b37 ran the channel bench (`signoff/column.toml`), channel_cal_low
  (`benches/calibration_level.toml`) and the threshold bench. The slot errors are read at the end of each slot, at the final code.

  .. list-table::
     :header-rows: 1

     * - figure
       - bench, corner
       - before
       - after
     * - residual_steps
       - channel, ff_hot
       - 0.537
       - 0.034
     * - residual_steps
       - channel, tt
       - 0.225
       - 0.016
     * - residual_steps
       - channel_cal_low, ff_hot
       - 1.149
       - 0.097
     * - slot 7 error, slot 8 error (mV)
       - channel, ff_hot
       - -0.702, -0.472
       - -0.045, -0.474
     * - slot 7 error, slot 8 error (mV)
       - channel, tt
       - -0.265, -0.257
       - 0.019, -0.257
     * - slot 7 error, slot 8 error (mV)
       - channel_cal_low, ff_hot
       - -1.605, -0.286
       - 0.135, -0.288
     * - gate_low_v (V)
       - channel, ff_hot and tt
       - -0.034, -0.038
       - -0.021, -0.020
     * - cmp_peak_v (V)
       - channel, ff_hot and tt
       - 1.004, 1.044
       - 1.006, 1.044
     * - error_mv
       - channel, ff_hot and tt
       - 2.100, 1.445
       - 2.100, 1.445
     * - threshold_cold, _above, _below (mV)
       - threshold, tt
       - not run
       - 0.0010, 0.0010, -0.0011

  The threshold bench was not run on the sources before the fix. The datasheet gives 0.004, 0.004 and
  0.003 mV at tt from the CI run of 06bcbf6. cal_slots stays 7 in every run, and hold starts low after
  the cold start. The layout adds six devices to the logic rows and grows the preamp from
  166.4 x 237.1 um to 167.4 x 241.9 um.
- **Slot 7 above the calibrated column.** After the fix, and still with the 20 ns step limit, slot 7
  ended 0.28 to 0.43 mV above slot 8 at the same code (table above), so the residual rows, which read
  slot 7, looked better than the column from slot 8 on. Read at slot 8, the residual was 0.36 step at
  ff_hot and 0.22 step at tt (channel bench), and 0.21 step calibrated at 0.5 V. With the comparator's
  input on an ideal 1.5 V source slot 7 still ended 0.48 mV above slot 8, and with the bias block's en
  held high it ended 0.06 mV above slot 8 (channel bench at ff_hot, schematic preamp, development decks),
  so the bias block's response to the fall of en reaches the core's bias lines while the buffer samples.
  The residual rows now read slot 8, the first whole slot after the release, as the offset rows already
  did. With the 4 ns step limit (section CI time) slot 7 ends 0.055, -0.094 and 0.048 mV from slot 8 at
  tt, ff_hot and ss_cold (channel bench on the extracted channel, `signoff sim` of 2026-12-20), so the
  bias block's share is within 0.1 mV there. It was not traced further.
- **g above vdd after a cold start at 0.5 V.** Calibrated at 0.5 V at ff_hot, g rose 0.204 V above vdd in
  slot 2, just over the 0.2 V that row g_high holds for the channel calibrated at 1.5 V, because the
  column is still low from power-up when SOUT first joins it. It happens once, before the first decision
  that counts. Not fixed.

CI time
~~~~~~~

- **Step limit of the slot benches.** A run with reltol 1e-5 and a 2 ns step limit showed the slot
  benches' old setting (reltol 1e-4, 20 ns, and trtol 1, to which ngspice lowers it for the XSPICE
  devices) 0.51, 0.62 and 0.61 mV off at tt, ss_cold and ff_hot, nearly the same at every level, and the
  residual 0.18 and 0.21 step off at tt and ss_cold. At ss_cold the final code differed (16 against 17).
  The column drifted from the reference during the feedback phase, between about 0.5 and 1.7 us, where
  the 20 ns limit set the step. A tighter reference (reltol 1e-6, or a 1 ns limit, at tt) moved no figure
  by more than 0.008 mV or 0.005 step. The slot benches with trim_sar now keep trtol 7 (`set xtrtol=7`)
  with a 4 ns limit, which lies within 0.042, 0.030 and 0.027 mV and 0.019 step of the reference at tt,
  ss_cold and ff_hot, at 28,910 timepoints and 79,774 Newton iterations against 28,969 and 86,947 for the
  old setting (channel bench at tt). Each candidate, with its counts, was run on the channel bench of the
  extracted channel at the sources of 10c02eb (`signoff sim` of 2026-12-20):

  .. list-table::
     :header-rows: 1

     * - setting
       - worst mV difference, tt / ss_cold / ff_hot
       - Newton iterations at tt
     * - reltol 1e-4, 20 ns, trtol 1 (old)
       - 0.514 / 0.621 / 0.608
       - 86,947
     * - reltol 1e-5, 20 ns
       - 0.177 at tt
       - 154,934
     * - trtol 7, 20 ns
       - 0.577 at tt
       - 54,177
     * - reltol 1e-4, 2 ns
       - 0.014 / 0.013 / 0.019
       - 141,797
     * - reltol 1e-4, 5 ns
       - 0.018 / 0.051 / 0.052
       - 103,904
     * - trtol 7, 4 ns (now)
       - 0.042 / 0.030 / 0.027
       - 79,774
     * - trtol 7, 5 ns
       - 0.027 / 0.0495 / 0.037
       - 73,230

  The peaks in volts (g_high_v, gate_low_v, cmp_peak_v) move by up to 1.65 mV against the reference with
  trtol 7, and by 0.2 to 0.35 mV with any reltol 1e-4 setting, against limits at least 100 mV away. No
  setting at reltol 1e-4 holds them within 0.05 mV. The core-alone benches (core_slot, load) and the
  model's injection deck already ran trtol 7 and now take the same 4 ns limit. They were not run against a
  reference of their own. The supply-step bench keeps 20 ns, because at 4 ns it stopped on "timestep too
  small" at the fall of ph_f in slot 5 at tt. Its figures were not run against a reference either. The
  threshold benches keep 20 ns, since their thresholds lie within 0.0002 mV of a reference at tt
  (reltol 1e-5, 2 ns). With the 4 ns limit on its injection deck the model bench agrees with the
  transistors within 0.022 mV at tt, against 0.29 mV before, so the model row prints its figure for
  signoff as it is (as_printed). Figures of earlier runs in these notes come from the 20 ns setting.
- **CI over its 30 minutes.** With the whole channel extracted and the two-stage preamp, a calibration slot
  of the channel bench costs about 30 CPU-seconds on this host (the first cut took 13 on the same host
  under load), and a bisection trial of the threshold benches 10 to 13 CPU-seconds. Hand runs of two slots
  put most of it in the preamp: 58 s with it, 33 s with its outputs stood in by sources, 50 s with the
  first cut's preamp. The calibration-level benches left CI for a make target. The whole clean-clone run
  of 06bcbf6 took 41.8 minutes on 8 cores here (278 CPU-minutes). What was tried against it:

  - KLU was slower, and method=trap was 5% faster.
  - trtol 7 at the old 20 ns limit, and the parallel fingers of the extracted netlists merged into one
    device each, cut a third of the run but moved the error by 0.1 to 0.26 mV.
  - Thirteen settings were run on the channel bench against the reference of the entry above. Of those
    within 0.05 mV of it, the cheapest (trtol 7 with a 5 ns limit) needs 16% fewer Newton iterations than
    the old setting and clears the rule at ss_cold by 0.0005 mV only. The one now used (4 ns) needs 8%
    fewer.

  - The threshold benches take about a quarter of CI's CPU time by their run times. At reltol 1e-3 they
    took 40% less CPU time at the three locked corners and gave thresholds within 0.001 mV of a reference
    at reltol 1e-5 and 2 ns, but
    moved cmp_peak_v by up to 0.7 mV from it, where the setting in use stays within 0.05 mV. It was not
    kept (threshold bench on the extracted comparator at the sources of 5d877ca, `signoff sim` of
    2026-12-20, and at reltol 1e-3 the nine crossed corners too, every row met).

  - Every trial of a threshold search repeats the same first slot, so a run that branched after it
    would save about 40% of the threshold benches. ngspice 45 writes a snapshot of a stopped transient
    (snsave), but snload reloads the circuit file with its own control section, and in a small RC deck
    no vectors were left after resume. Not pursued.

  The clean-clone run of 5d877ca took 33.1 minutes and 225 CPU-minutes (README). It is still over the
  30 minutes and the 200 CPU-minutes, so it stands in signoff/pending as ci_time. Not fixed.
- **Cost of the shared mode.** A slot of the shared channel costs 19.7 CPU-seconds at tt with the demux's
  schematic when run alone, and about 25 with the drawn demux among other runs (24 samples of
  `make shared-offset`, 10,230 CPU-seconds for 408 slots on 8 cores). The shared benches add 60 slots of
  the channel bench and 136 of the offset bench's 8 samples to each whole run, about 80 CPU-minutes by
  that rate, and the demux alone adds seconds. They are not cut below what the rows need.

Latch layout
~~~~~~~~~~~~

- **Tall first floorplan.** Long spines gave x1 and x2 30 fF each, 17 fF of it to each other. Five shorter
  rows bring x1 and x2 to 12 fF.
- **Extracted latch decided low for both signs.** Its built-in offset was over 1 mV at tt and ss_cold, from
  four asymmetries: x2's columns faced the tail device, the lower crossing track had longer risers, the
  minimum-length rule stretched the x1 stub inward and the x2 stub outward, and the supply risers stood at
  the left ends only. The units were reoriented, riser and spine lengths made equal and a supply riser put
  on each side.
- **Tail beside the inner M2 units.** outn took 0.09 fF more from cmp_clk, worth +0.55 mV at the latch. The
  tail device has its own row above the pair.
- **SR latch at one end.** Unequal set and reset loads were worth -1.65 mV, because both rise while lo1 and
  lo2 fall together. The two halves of the SR latch are now mirrored.
- **Tail spines nearer the x2 risers** were worth -0.15 mV. They stand in the gaps between the units.
- The extracted latch's built-in offset is -0.175, -0.125 and -0.175 mV at tt, ss_cold and ff_hot, about
  2 uV at the comparator input (scratch staircase bench, not kept). Its decision time at 1 mV is 2.2, 3.1
  and 2.1 ns extracted, against 1.1 to 1.6 ns on the schematic without wire loads, because the extracted
  wiring on lo1, lo2, x1 and x2 is 4 to 7 times the old estimates.
- **Latch bench step.** Run as 4 us slots with a 1 ns step limit the -1 mV strobe decided wrong. The bench
  holds the step at 50 ps over 1.3 us, within 0.6% of a 20 ps run.

Bias layout
~~~~~~~~~~~

- **TM1.b.** The two filter plates' TopMetal1 covers were 1.60 um apart, under 1.64 um. The plates are
  1.5 um further apart.
- **Kicks on the cascode gates.** The first cut's extracted bias kicked vcp by +20 mV at tt and +38 mV at
  ss_cold when en fell (5 mV on the schematic), through neighbouring M4 spines (vcp beside vbp 6.6 fF,
  pdrop beside enable_n 7.9 fF). The spines were reordered so that the nets that swing with en sit nearest
  their rows with vdd between them and the bias lines. Coupling from switching nets to bias lines fell from
  about 20 fF to 3 fF, and the kicks are now 2.6 to 3.7 mV on x and 5.2 to 6.3 mV on y.
- **Equal narrow fingers rejected.** A 12u/1u device drawn as twelve 1 um fingers carried 57% more current
  at 2 uA than one 12 um finger (hand run at tt). The mirror units keep the finger widths of the devices
  they feed (12 um for MN and MNB, 2 um for the preamp's tail units), with equal length and end dummies.
- **Limits of the mirror rows.** The rows on the MN unit current and the preamp tail were first drafted at
  +-20% of their sizing currents. The mismatch samples of the drawn bias reached 1.63 uA on the MN unit
  (-18%), and the rows were set at +-25% before they landed, with the reason in their about text. The
  mirror mismatch itself (4 to 5% sigma, mostly the reference unit and the small PMOS diodes) is not
  reduced.
- **Layout procedures written four times.** Each layout script carries its own copy of the same drawing
  procedures (rect, wire, via, device_cell, put and the like), so that each block's script stands alone.
  The copies are alike but not shared, and a fix to one must be made in all four. Not changed.
- **rhigh layers.** Magic writes rhigh without nSD and EXTBlock, and the deck then did not see valid
  resistors (Rhi.b, Rhi.c, Rhi.e). layout/bias.tcl adds both layers over each resistor body after the GDS
  is written.

Preamp layout
~~~~~~~~~~~~~

- **Gates shorted to vss.** The dummy ring stretched over the spine field and its vss drop landed on the gb
  spine, and the generator had silently shrunk the 124 um ring strips to 30 um (its largest plate), leaving
  their bottom plates floating. The ring is drawn in segments and the array stands right of the field.
- **7.6 fF more on ga than on gb.** Only the ga bus ran beside the ring. Both buses run on TopMetal1 at equal
  length with a vss line below them.
- **Side asymmetries of 8 fF** on fn and fp, outp and outn, and hold, from track orders that gave the two
  sides different neighbours. The channels and the spine field are ordered as mirror images.
- **Step share at the strobe 86%.** fn and outp shared 11 fF one track apart, which the second stage's gain
  multiplies. Three tracks apart they share 4.5 fF and the share is 88% (95% on the schematic). Most of what
  remains is inside the 96 um pair (fn to tail1 about 26 fF).
- **First pair with both ends alike.** ABBA repeated three times put M1 at both ends and 6 fF more from fn to
  tail1 than from fp. The units run ABBA ABBA BAAB between shorted end units.

Shared mode
-----------

Demux layout
~~~~~~~~~~~~

- **Bus facing the columns across the contacts.** With contacts over the whole diffusion of each switch,
  the metal on the bus and column contacts faced each other and the extracted capacitance from bus to a
  held column was 0.38 fF (demux_coupling bench on the extracted demux, 2026-12-20). The contacts now cover the middle 0.6 um of the diffusion, bus is contacted and
  routed below the switches and each column above them, and the capacitance is 0.14 fF against the
  1.25 fF that the held move allows.
- **Column 2 unlike the others.** The slice of SD2 had no neighbour on its right, and column 2 saw 0.015 fF
  less from bus than columns 0 and 1. A metal-only copy of the next slice's bus contact now stands right of
  the last slice, and the three columns are within 0.001 fF of each other.
- **Shared drawing procedures.** The demux is the first block whose script sources the drawing procedures
  from layout/draw.tcl instead of carrying its own copy. Every GDS now depends on layout/draw.tcl in the
  Makefile, so an edit there redraws the blocks. The other four scripts still carry their copies.

Shared benches
~~~~~~~~~~~~~~

- **Residual slot.** Slot 9 already writes 0.5 V into column 0, so its error is the error at 0.5 V and not
  the residual of the calibration at 1.5 V. The shared channel bench reads the residual in slot 8, the
  first whole slot after done as in the plain channel, and fails when slots 2, 3 and 8 are not at one level.
- **History in the rules run.** A first version of the rules run held rst_n low and compared each broken
  slot with the slot before it, and showed next-slot changes of +-0.25 mV at ff_hot (demux schematic) that came from the
  different bus history, not from the broken rule. Each broken slot now has a twin slot with the same
  levels, columns and history that keeps the rules, and the next slots differ by less than 0.01 mV.
- **Small figures taken for a missing prefix.** signoff refused the held move (0.011 mV) and the switches'
  opening match (0.003 mV) as figures that seemed not to be printed in mV. Both benches list them in
  as_printed.
- **Leakage of a held column.** At ff_hot the held columns drift by 3.4 to 4.3 uV/us (17 to 22 pA, shared
  channel bench of 2026-12-20, extracted channel with the demux's schematic), against
  the 5 pA budgeted for the off switch. At 0.5 V the column drifts up with bus at 2.5 V,
  which points at junction leakage of the column-side diffusions, and column 0 drifts 3.7 uV/us more at
  2.5 V from the comparator's side. The worst move over two held slots is 39 uV, inside the 0.5 mV of the
  held-move row. Not changed.
- **Opening match off by the step.** On the demux's schematic the switches' opening match read 0.011 mV at
  tt, where the three switches are identical. A run at reltol 1e-5 with a 0.4 ns step gave 0.0003 mV, so
  the figure was the step error of the bench's setting. On the extracted demux every move lies within
  4 uV of that tighter run, and the bench keeps its setting.
- **Layout plot of one block.** doc/plot_layout.py stopped with one GDS file, because matplotlib returns a
  single axis for one subplot. It now asks for a grid in every case, and the titles keep room at the top.

Code held across temperature
----------------------------

The entries below come from development decks on the extracted core and bias (hand-edited copies of the
extracted netlists for the trial circuits, code 16, not kept), from schematic operating points, and from
`signoff run signoff/held.toml` of 2026-12-21 before and after the fix.

- **Code held from the other end of the range.** The held bench calibrates the channel at one end of -20
  to 85 C and runs the channel bench's steps at the other end with the code held, at 3.0 and 3.6 V. Before
  the fix 8 of its 12 corners missed 5 mV, worst 6.29 mV on slow silicon calibrated at 85 C and 3.0 V and
  run at -20 C and 3.6 V. The error that the trim removes drifted by about 40 uV/K. Two causes, both in
  the sampling phase, set it.
- **Sampling not settled after the boost.** When the sampling boost ended at 0.25 us, MD had to fall from
  40 to 10 uA, and g and s settled with a time constant of about 60 ns at 85 C on slow silicon, since the
  10 kOhm source and CS add to the time constant of g against MD's gm. 0.2 us was three to four time
  constants. When SAZ opened, g was still rising by 41 mV/us at 85 C and by 15 mV/us at -20 C (schematic),
  and in stood 1.9 mV above its source at 85 C (extracted). MD's gm/Id falls from 23 to 17 /V over the
  range (MD alone, DC), so the shortfall, and with it the error, followed the temperature. With the boost
  held off in sampling as a check, the error at code 16 moved by 0.25 mV from -20 to 85 C instead of
  4.1 mV (slow silicon, 3.0 V, schematic). The level of x, which an analysis of MC's headroom in auto-zero
  first suspected, stayed within 1 mV between the phases (extracted), and a longer MD or MC moved the held
  gate level by less than 0.1 mV (schematic).
- **Sink current in auto-zero.** In auto-zero o sits near g, 0.6 V below vdd, so MNC's drain stood at
  2.3 V at vdd = 3.0 V and at 2.8 V at 3.6 V, against 1.3 V in the feedback phase at 1.5 V. At ff_hot and
  3.6 V MNC passed 69 nA to the bulk by impact ionisation and y rose 8 mV, so the sink drew 110 nA more in
  auto-zero than in the feedback phase. That is 0.7 mV on g and about 2 mV at the output, and it grows
  with vdd and temperature (schematic operating points).
- **Fix.** The sampling boost now ends at 0.12 us and MNB has 25 units (50 uA), so a full-scale rise is
  slewed back within about 0.1 us and g and s have 0.33 us to settle. MNC2 (60u/1u, the size of MNC) on a
  new line vcn2 holds MNC's drain at 0.63 to 0.82 V in auto-zero (row bias_z_level, bias bench of the
  drawn bias), and the gate levels of the auto-zero and feedback operating points at 1.5 V then differ by
  -0.07 to 0.16 mV over the twelve ends of process, temperature and supply, against 0.06 to 0.73 mV before
  (schematic). vcn2 comes from a 1 uA branch of its own with two diodes, at 1.34 to 1.72 V. Stacked on the
  vcn diode, vcn2 left step-history errors of 0.5 mV, which neither an ideal vcn2 nor the branch of its
  own showed.
- **Trials on the way.** The largest move of the error from a calibration corner at 1.5 V to any step at
  the opposite temperature, over the twelve crossings, was 6.42 mV before the fix. It was 4.26 mV with the
  boost ending at 0.15 us alone, 4.35 mV with the 50 uA boost ending at 0.12 us, and 3.98 mV with a
  sampling phase 1 us longer, which is no option in a 4 us slot but showed that the rest was not settling.
  MNC at 240u/4u with its replica gave 4.41 mV and step-history errors of 0.5 mV, likely from a slower vcn
  line (vcn itself was not probed), and MN at 24u/2u raised the sink's drift at ff_hot (schematic). MNC2
  with the 50 uA boost ending at 0.12 us gave 2.89 mV, a 600 fF filter on vcn2 changed it by 0.02 mV and
  was left out, and SB at 8 um instead of 4 um, which halves its on-resistance at 50 uA, changed it by
  0.02 mV.
- **After the fix.** All twelve corners of the held bench meet the row, worst 3.08 mV (slow silicon
  calibrated at -20 C and 3.0 V, run at 85 C and 3.6 V), in the clean-clone CI runs of 09acade and a2e0d0f
  alike.
- **Comparator left out of the held runs.** With the disabled comparator as load, a held run at ss_hot_low
  and 3.0 V (before the fix) moved by at most 0.024 mV over the nine steps and took 2.5 times as long, so
  the held runs leave it out.
