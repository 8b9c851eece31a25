Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in
the sources. Every figure is from the schematic. Figures that describe a failure come from the development
decks of each block at the corner named, which are not kept. Figures after a fix come from the whole
`signoff run signoff/column.toml` of 2026-12-19 unless another run is named. The comparator and calibration
entries from "Decision that follows the last one" on come from `signoff sim` runs of 2026-12-20 of the
channel, threshold and offset benches (schematic), and the failures they describe from the same benches
run on the sources before each fix.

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
  done is high. In slot 7 of the channel bench the column no longer moves after the opening at 3.75 us.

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
- **Loop bench operating point.** After the vbp sink was corrected, the first operating point of the loop
  bench (sampling state) failed at tt in gmin and source stepping, although the core does not use vbp. The
  bench now gives g and o a nodeset at their sampled level (vdd - 0.6 V), and all three corners converge.
