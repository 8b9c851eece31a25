coulee-column datasheet
=======================

coulee-column is a column buffer for an IHP SG13G2 micro-display source driver. One instance drives one
column of an 8-bit panel, 2 kOhm of line into 5 pF, from 0.5 to 2.5 V (7.8 mV a code), and lands within 5 mV
of its input by the end of a 4 us slot. The buffer is an offset-cancelled PMOS common-source stage. The
threshold of its sg13_hv driver is sampled on cap_cmim capacitors at the start of every slot, and two
negative-feedback phases follow. A 5-bit binary cap_cmim trim on the sampling node, 1.05 to 1.34 mV a step
over the corners (the model's mean trim step, section Model of errors and noise), is set once after reset
by an auto-zeroed comparator and successive-approximation logic, and then held. Matching between columns
is what the trim is for, since offset that differs from column to column shows on the panel as vertical
stripes.

.. code-block:: text

    in ──SIN──┐          ┌──────────── core ─────────────┐
              s ══CS══ g ┤MD  sg13_hv pmos, source vdd    │
    fb ──SFB──┘    ║     │MC  cascode on vcp              │
                CG,trim  o──SOUT── out ──2k── 5p (column) │
                SAZ: g─o │MNC2, MNC cascodes on vcn2, vcn │
                         │MN  10 uA sink, MNB 50 uA boost │
                         └────────────────────────────────┘
    in, out ──> cmp_preamp (AC-coupled, two stages in one auto-zero loop, hv) ──> cmp_latch (lv) ──dec──> trim_sar ──trim[4:0]──> core
    ibias ──> bias (vbn, vbnb, vcn, vcp, vbp, vcn2)

Every figure below names the run that made it and whether it comes from extracted layout, from
schematics, or from the model. The four analog blocks (core, cmp_preamp, cmp_latch and bias) are drawn,
and the whole runs simulate each of them from its extracted netlist (capacitance only), so the channel's
figures come from the extracted channel. The demultiplexer of the shared mode is drawn too (section
Shared mode). trim_sar is co-simulated in Verilator from its RTL.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - buffer, switches and comparator preamplifier
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - trim plates, latch and logic
   * - in
     - input
     - 0.5 to 2.5 V
     - from the column DAC, 10 kOhm source in every bench. Loaded by CS through SIN once done is high, and
       also by the comparator's input plates while done is low
   * - out
     - output
     - 0.5 to 2.5 V
     - column line, 2 kOhm then 5 pF
   * - ibias
     - input
     - 2 uA into the pin
     - reference current, drawn from vdd
   * - ph_s, ph_az, ph_f, ph_b
     - input
     - vdd
     - buffer phases
   * - cmp_az, cmp_sel
     - input
     - vdd
     - comparator phases, acted on only while done is low
   * - cmp_clk, clk, rst_n
     - input
     - vddl
     - comparator strobe, logic clock, reset (active low)
   * - done, trim[4:0]
     - output
     - vddl
     - calibration state and trim code, for test

Every phase line is driven in the benches through 1 kOhm with 2 ns edges, as from the chip's timing
generator.

Operation
---------

A slot is 4 us. The lines are high at the times below, counted from the start of the slot.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 56

   * - line
     - level
     - high, us
     - action
   * - ph_s
     - vdd
     - 0.000 to 0.480
     - SIN closes and s follows in. Trim plates are in their sample state.
   * - ph_az
     - vdd
     - 0.000 to 0.450
     - SAZ closes, MD is diode-connected through MC and g settles at vdd - Vgs(10 uA).
   * - ph_b
     - vdd
     - 0.000 to 0.120, 0.500 to 1.000
     - MNB adds 50 uA to the sink. In sampling it pulls g back after a rising step has kicked it up
       through CS, and ends early so that g and s settle before SAZ opens.
   * - ph_f
     - vdd
     - 0.500 to 3.750
     - SFB and SOUT close and the loop drives the column. SOUT opens first, then SFB, and the column holds
       its level from 3.75 us.
   * - cmp_az
     - vdd
     - 2.000 to 3.450
     - both comparator input plates on in, preamplifier in unity feedback
   * - cmp_sel
     - vdd
     - 3.470 to 3.980
     - plate A on out, plate B stays on in. Plate A returns to in only after it has left out
   * - cmp_clk
     - vddl
     - 3.930 to 3.970
     - the latch decides on the held column and holds dec
   * - clk
     - vddl
     - 0.100 to 0.300
     - trim_sar takes the previous slot's dec and sets the next trial

.. code-block:: text

    ph_s    ‾‾‾‾‾‾‾‾‾‾______________________________________________________________________
    ph_az   ‾‾‾‾‾‾‾‾‾_______________________________________________________________________
    ph_b    ‾‾‾_______‾‾‾‾‾‾‾‾‾‾____________________________________________________________
    ph_f    __________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____
    cmp_az  ________________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾___________
    cmp_sel _____________________________________________________________________‾‾‾‾‾‾‾‾‾‾‾
    cmp_clk ______________________________________________________________________________‾_
    clk     __‾‾‾‾__________________________________________________________________________
            |         |         |         |         |         |         |         |         |
            0        0.5       1.0       1.5       2.0       2.5       3.0       3.5       4.0 us

The error that the datasheet gives is taken at the far end of the line, 1 ns before the end of the slot,
against the level of the input source. The charge that SOUT and SFB inject as they open is therefore inside
every figure.

Calibration
~~~~~~~~~~~

At power-up the supplies ramp with rst_n low and the input is held at mid-scale (1.5 V in the benches).
rst_n is released at 0.2 us of slot 1, after that slot's clk. The comparator phases run in slots 1 to 8,
and the comparator ignores them once done is high, so the timing generator may keep them running. cmp_clk
then lifts the latch's inner nodes above vddl for the whole strobe in every slot, as it does in slots 7
and 8 (section Limitations, Latch nodes above vddl).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - slot
     - what happens
   * - 1
     - The column starts from its power-up levels. Its decision is discarded.
   * - 2 to 6
     - Bits 4 to 0 are tried in turn, starting from code 10000. A bit is kept when the column ends above the
       input, since a higher code lowers the output.
   * - 7
     - The final code acts. done rises at this slot's clk, which turns the comparator's bias and the half
       step off.
   * - 8 on
     - The code is held until the next reset.

While done is low a half-step capacitor raises the output by half a step, so the search centres the held
residual within half a step of zero.

The input must stay at one level through slots 1 to 8. The calibration removes the channel's offset at
that level, so the end-of-slot error at the other end of the range carries the spread of the finite-gain
error over the level. `make calibration-level` calibrates at 0.5 V and at 2.5 V at every corner and then
makes the channel bench's steps, and holds both to the limits of the calibration at 1.5 V. It takes too
long for CI, so its last run is recorded in section Calibration level below, failures included.

Comparator
~~~~~~~~~~

The comparator is an AC-coupled preamplifier followed by a StrongARM latch. Each input of the preamplifier
is a 4 pF cap_cmim capacitor (four 1 pF plates in common centroid with the other side's) whose bottom plate
is switched between in and out, and whose top plate drives a gate of the first stage. The preamplifier has
two stages, a low-gain first stage with diode loads and a second stage with diode loads and a 0.92 cross
pair, and one auto-zero loop closes around both while cmp_az is high. The offsets of both stages and of the
latch are then divided by the loop gain of about 100 (preamp bench, 40 dB, schematic). In the comparing
state the gain from in to the latch inputs is 91 to 112 and 88% of a step of the column that arrives when
ph_f falls has reached the latch inputs at the strobe 180 ns later (rows preamp_gain and
preamp_strobe_share of the extracted preamp). The output time constant is about 60 ns (schematic).

Once done is high, en turns both tails off and the comparator is released in two steps. Within about
60 ns the in switches of both plates open and the auto-zero switches close, so the gates follow the
outputs and nothing of the comparator moves in while the buffer samples. At the next rise of cmp_az
(2.0 us into slot 7, inside ph_f) both plates are pulled to vss through weak switches and the outputs are
clamped, and the comparator holds that state until the next reset. The timing generator must therefore
run cmp_az at least once after done rises, which the calibration window of slots 1 to 8 does. in is then
loaded by CS alone, and no later level of in reaches a gate.

Electrical characteristics
--------------------------

Every figure is judged at the three corners below, with the column load of 2 kOhm and 5 pF, ibias of 2 uA
and the input fed through 10 kOhm. The passives follow the process (worst case for slow, best case for
fast). The crossed corners of signoff/crossed.toml add the other ends of the ranges, and
signoff/held.toml holds a code found at one end of the temperature range at the other (section Code held
across temperature and supply).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - vddl
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -20 C
     - worst case
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 85 C
     - best case

The tables below are written by doc/datasheet.py from the whole runs of CI, so they hold the figures of
one run. A row's value at a corner is its worst over that corner's runs, or the range where a row has a
lower and an upper limit. "reported" marks a figure that no limit holds, and a stretch row gates nothing.
The source column says what was simulated. "extracted channel" is the four drawn blocks from their
extracted netlists (capacitance only) with trim_sar co-simulated in Verilator, and a bench that runs only
some of the blocks names them.

.. BEGIN GENERATED rows (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

Rows of the column
~~~~~~~~~~~~~~~~~~

`signoff run signoff/column.toml`, finished 2026-12-21 14:26 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - error: end-of-slot error after trim, full-scale and one-code steps, rising and falling (extracted core)
     - at most 5 mV
     - 1.20
     - 1.26
     - 1.40
     - extracted channel
   * - settle: settling to within 8 mV from the start of the slot (extracted core)
     - at most 2.5 us
     - 1.30
     - 1.26
     - 1.38
     - extracted channel
   * - settle_stretch: settling to within 8 mV, stretch goal
     - at most 1.5 us (stretch)
     - 1.30
     - 1.26
     - 1.38
     - extracted channel
   * - cal_slots: slots from reset until calibration holds its final code
     - at most 8 slots
     - 7
     - 7
     - 7
     - extracted channel
   * - cal_residual: error after calibration, in trim steps measured in the same run
     - at most 1 steps
     - 0.048
     - 0.41
     - 0.16
     - extracted channel
   * - power: average supply power per channel, full-scale steps
     - at most 150 uW
     - 81.1
     -
     -
     - extracted channel
   * - function_tt: worst end-of-slot error over a code sweep after calibration, typical corner
     - at most 5 mV
     - 1.16
     -
     -
     - extracted channel
   * - function: worst end-of-slot error over a code sweep after calibration, every corner
     - at most 5 mV
     - 1.16
     - 1.26
     - 1.38
     - extracted channel
   * - offset_sigma: channel offset sigma after trim at mid-scale, fixed-seed mismatch
     - at most 2 mV
     - 0.12
     -
     -
     - extracted channel
   * - offset_sigma_stretch: channel offset sigma after trim, stretch goal
     - at most 0.8 mV (stretch)
     - 0.12
     -
     -
     - extracted channel
   * - offset_sigma_untrimmed: channel offset sigma before trim, reported
     - reported
     - 0.12
     -
     -
     - extracted channel
   * - phase_margin: phase margin of the second feedback loop with the 5 pF load
     - at least 50 deg
     - 92.2
     - 92.3
     - 92.0
     - extracted core and bias
   * - preamp_phase_margin: phase margin of the comparator preamplifier in its auto-zero loop
     - at least 50 deg
     - 104
     - 113
     - 100
     - extracted comparator and bias
   * - model: model against transistors on end-of-slot error across a code sweep
     - at most 1 mV
     - 0.004
     - 0.021
     - 0.015
     - model against the extracted channel
   * - logic_bench: self-checking bench of the calibration logic
     - at most 0 failures
     - 0
     -
     -
     - RTL in Icarus
   * - logic_reset: outputs unknown after reset, Icarus
     - at most 0 outputs
     - 0
     -
     -
     - RTL in Icarus
   * - logic_setup: worst setup slack of the routed logic, slow and fast corners, 5% derate
     - at least 0 ns
     - 99.2
     -
     -
     - routed logic, OpenROAD and OpenSTA
   * - logic_hold: worst hold slack of the routed logic, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.13
     -
     -
     - routed logic, OpenROAD and OpenSTA
   * - logic_routed: violations left by the router in the routed logic
     - at most 0 violations
     - 0
     -
     -
     - routed logic, OpenROAD and OpenSTA
   * - loop_pm_first: phase margin of the first feedback phase, boost on
     - at least 45 deg
     - 99.0
     - 99.6
     - 94.6
     - extracted core and bias
   * - loop_pm_sampling: phase margin of the sampling loop opened at az
     - at least 45 deg
     - 90.6
     - 88.7
     - 97.1
     - extracted core and bias
   * - loop_out_dc: distance of out from its target under the DC servo on g
     - at most 10 mV
     - 0.22
     - 0.096
     - 1.21
     - extracted core and bias
   * - opening: move of the column as SOUT and SFB open, within the 1.1 mV that the error budget gives it
     - at most 1.1 mV
     - 0.56
     - 0.51
     - 0.56
     - extracted channel
   * - g_high: g above vdd while SAZ is open
     - at most 0.2 V
     - -0.087
     - -0.24
     - 0.088
     - extracted channel
   * - cmp_out_peak: highest preamp output seen by the sg13_lv latch gates, power-up and overload included
     - at most 1.32 V
     - 1.04
     - 1.08
     - 1.00
     - extracted channel
   * - input_gate_low: lowest preamp input gate from the rise of done on, with full-scale falls of in after calibration
     - at least -0.3 V
     - -0.020
     - -0.018
     - -0.021
     - extracted channel
   * - cmp_out_peak_start: highest preamp output at the sg13_lv latch gates in the threshold bench, power-up and overloads of either sign included
     - at most 1.32 V
     - 1.05
     - 1.09
     - 1.01
     - extracted comparator and bias
   * - threshold_cold: comparator threshold (out - in) in the second slot after a cold start
     - -0.25 to 0.25 mV
     - -0.001
     - -0.011
     - -0.009
     - extracted comparator and bias
   * - threshold_above: comparator threshold (out - in) after an "above" decision
     - -0.25 to 0.25 mV
     - -0.001
     - -0.012
     - -0.009
     - extracted comparator and bias
   * - threshold_below: comparator threshold (out - in) after a "below" decision
     - -0.25 to 0.25 mV
     - -0.001
     - -0.015
     - -0.009
     - extracted comparator and bias
   * - offset_residual: error after calibration of every mismatch sample, in trim steps measured in the same run
     - at most 1 steps
     - 0.19
     -
     -
     - extracted channel
   * - offset_cal_slots: slots from reset until calibration holds its final code, every mismatch sample
     - at most 8 slots
     - 7
     -
     -
     - extracted channel
   * - threshold_sigma: comparator threshold sigma under mismatch, second slot after a cold start; with the noise row it keeps the comparator's 3 sigma within the 0.45 mV of the error budget
     - at most 0.1 mV
     - 0.044
     -
     -
     - extracted comparator and bias
   * - comparator_noise: comparator noise referred to the input (estimate from .noise): kT/C held on the input gates through the input divider, and the preamp's own noise at the strobe
     - at most 100 uV
     - 65.1
     - 57.9
     - 74.6
     - estimate from .noise, extracted comparator
   * - supply_vdd_within: move of the end-of-slot error per volt of a vdd step 2 us into the slot, reported
     - reported
     - 1068
     - 1065
     - 1071
     - extracted core and bias
   * - supply_vdd_next: move of the next slot's error per volt of the same vdd step, reported
     - reported
     - 1.30
     - 0.88
     - 1.82
     - extracted core and bias
   * - supply_vddl_within: move of the end-of-slot error per volt of a vddl step 2 us into the slot, code 16, reported
     - reported
     - -16.0
     - -15.6
     - -16.2
     - extracted core and bias
   * - supply_current: vdd current of the calibrated core and bias over a settled slot, reported
     - reported
     - 24.6
     - 25.0
     - 23.1
     - extracted core and bias
   * - load_settle_heavy: settling to 8 mV of a falling full-scale step into 900 Ohm and 12 pF, core alone, reported
     - reported
     - 1.51
     - 1.49
     - 1.83
     - extracted core and bias

Drawn core alone
~~~~~~~~~~~~~~~~

`signoff run signoff/core.toml`, finished 2026-12-21 14:27 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - core_untrimmed_error: end-of-slot error of the core alone at its start code, full-scale steps down and up into the column
     - at most 10 mV
     - 1.23
     - 1.91
     - 2.20
     - extracted core

Drawn preamp alone
~~~~~~~~~~~~~~~~~~

`signoff run signoff/cmp_preamp.toml`, finished 2026-12-21 14:10 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - preamp_gain: settled differential gain from out - in to outp - outn in the comparing state, latch as load
     - at least 80 V/V
     - 101
     - 112
     - 91.1
     - extracted preamp
   * - preamp_strobe_share: share of a 1 mV step of out, applied as ph_f falls (3.75 us), that reaches outp - outn by the strobe 180 ns later
     - at least 80 %
     - 88.3
     - 87.8
     - 87.8
     - extracted preamp

Drawn latch alone
~~~~~~~~~~~~~~~~~

`signoff run signoff/cmp_latch.toml`, finished 2026-12-21 14:09 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - latch_decision: strobe rise at cmp_clk to dec at vddl/2, with 1 mV of either sign between outp and outn at the preamp output level. dec must be set before cmp_clk falls, so 10 ns keeps three quarters of the 40 ns strobe (3.930 to 3.970 us) for smaller inputs, each tenfold smaller one adding about 0.25 ns
     - at most 10 ns
     - 2.21
     - 3.08
     - 2.07
     - extracted latch

Drawn bias alone
~~~~~~~~~~~~~~~~

`signoff run signoff/bias.toml`, finished 2026-12-21 14:09 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - bias_mn_unit: current of one MN unit on vbn at the drain level y that vcn gives it; the output stage is sized for 2 uA a unit (10 uA) at gm/Id near 20, and 25% either side keeps its devices there, while its bandwidth follows the current
     - 1.5 to 2.5 uA
     - 1.73 to 2.07
     - 1.71 to 2.09
     - 1.74 to 2.04
     - extracted bias
   * - bias_tail: preamp tail, four units on vbp with en high; the preamp is sized for 8 uA with its pair in weak inversion, where its gain, a ratio of pair and load, moves little with the current, and 25% either side keeps it there
     - 6 to 10 uA
     - 7.18 to 8.59
     - 6.68 to 8.14
     - 7.62 to 8.91
     - extracted bias
   * - bias_tail_off: preamp tail with en low, as after calibration, a thousandth of its on current
     - at most 10 nA
     - 0.000
     - 0.000
     - 0.007
     - extracted bias
   * - bias_vcn_level: MN's drain y under MNC on vcn; above 0.12 V MN holds its current within 5% of its value at 0.2 V at every corner, and below 0.38 V MNC, at MN's density, keeps 0.12 V at out = 0.5 V
     - 0.12 to 0.38 V
     - 0.20 to 0.25
     - 0.27 to 0.34
     - 0.14 to 0.17
     - extracted bias
   * - bias_z_level: MNC's drain z under MNC2 on vcn2 while o sits near g in auto-zero; above 0.45 V MNC stays saturated over y, and below 1.2 V MNC's drain keeps far from the 2.3 to 2.9 V at which it ionised
     - 0.45 to 1.2 V
     - 0.71 to 0.76
     - 0.77 to 0.82
     - 0.63 to 0.68
     - extracted bias
   * - bias_vcp_level: MD's drop vdd - x under MC on vcp; above 0.12 V MD holds its current within 5% of its value at 0.2 V at every corner, and below 0.38 V MC keeps 0.12 V at out = 2.5 V with vdd = 3.0 V
     - 0.12 to 0.38 V
     - 0.20 to 0.27
     - 0.27 to 0.35
     - 0.14 to 0.18
     - extracted bias
   * - bias_startup: supplies and ibias from zero in 50 ns; every line settled (unit and tail currents within 2%, x and y within 10 mV) inside the first 4 us slot, whose decision the logic discards
     - at most 4 us
     - 1.29
     - 1.58
     - 1.01
     - extracted bias
   * - bias_enable: tail current back within 2% of its value before en fell, after en rises again; en rises at reset only, with the supplies, and the limit is the same first slot
     - at most 4 us
     - 0.17
     - 0.21
     - 0.15
     - extracted bias

Crossed corners
~~~~~~~~~~~~~~~

`signoff run signoff/crossed.toml`, finished 2026-12-21 14:31 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
     - source
   * - phase_margin: phase margin of the second feedback loop with the 5 pF load
     - at least 50 deg
     - 92.2
     - 91.9
     - 92.7
     - 91.8
     - 92.6
     - 91.7
     - 92.6
     - 91.5
     - 91.9
     - extracted core and bias
   * - loop_pm_first: phase margin of the first feedback phase, boost on
     - at least 45 deg
     - 99.4
     - 93.5
     - 101
     - 96.6
     - 100
     - 96.3
     - 99.1
     - 92.3
     - 98.1
     - extracted core and bias
   * - loop_pm_sampling: phase margin of the sampling loop opened at az
     - at least 45 deg
     - 88.9
     - 97.1
     - 88.8
     - 94.1
     - 88.6
     - 94.1
     - 89.9
     - 96.7
     - 92.1
     - extracted core and bias
   * - loop_out_dc: distance of out from its target under the DC servo on g
     - at most 10 mV
     - 0.11
     - 1.46
     - 0.17
     - 0.72
     - 0.11
     - 0.66
     - 0.35
     - 2.17
     - 0.31
     - extracted core and bias
   * - preamp_phase_margin: phase margin of the comparator preamplifier in its auto-zero loop
     - at least 50 deg
     - 103
     - 105
     - 108
     - 104
     - 106
     - 103
     - 110
     - 113
     - 102
     - extracted comparator and bias
   * - cmp_out_peak_start: highest preamp output at the sg13_lv latch gates in the threshold bench, power-up and overloads of either sign included
     - at most 1.32 V
     - 1.12
     - 0.98
     - 1.07
     - 1.09
     - 1.01
     - 1.03
     - 1.09
     - 1.08
     - 1.01
     - extracted comparator and bias
   * - threshold_cold: comparator threshold (out - in) in the second slot after a cold start
     - -0.25 to 0.25 mV
     - -0.010
     - -0.013
     - 0.007
     - -0.014
     - -0.009
     - -0.005
     - -0.014
     - -0.012
     - -0.007
     - extracted comparator and bias
   * - threshold_above: comparator threshold (out - in) after an "above" decision
     - -0.25 to 0.25 mV
     - -0.010
     - -0.013
     - 0.006
     - -0.014
     - -0.008
     - -0.005
     - -0.013
     - -0.013
     - -0.007
     - extracted comparator and bias
   * - threshold_below: comparator threshold (out - in) after a "below" decision
     - -0.25 to 0.25 mV
     - -0.010
     - -0.014
     - 0.006
     - -0.014
     - -0.008
     - -0.005
     - -0.012
     - -0.013
     - -0.008
     - extracted comparator and bias
   * - core_untrimmed_error: end-of-slot error of the core alone at its start code, full-scale steps down and up into the column
     - at most 10 mV
     - 1.22
     - 1.50
     - 1.77
     - 1.68
     - 1.81
     - 1.76
     - 1.69
     - 1.54
     - 1.83
     - extracted core

Code held across the temperature range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff run signoff/held.toml`, finished 2026-12-21 14:40 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt_cold_low
     - tt_cold_high
     - tt_hot_low
     - tt_hot_high
     - ss_cold_low
     - ss_cold_high
     - ss_hot_low
     - ss_hot_high
     - ff_cold_low
     - ff_cold_high
     - ff_hot_low
     - ff_hot_high
     - source
   * - held_error: end-of-slot error of the channel bench's steps with the code found at this corner held at the other end of the temperature range, at 3.0 and 3.6 V
     - at most 5 mV
     - 3.01
     - 1.73
     - 1.79
     - 1.79
     - 3.08
     - 1.83
     - 1.90
     - 2.93
     - 2.15
     - 2.15
     - 1.57
     - 2.66
     - extracted channel, held runs on core and bias


.. END GENERATED rows

Further figures of the same column run follow. The sweep's errors are signed (out - in) at each level,
and code is the final trim code.

.. BEGIN GENERATED further (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - source
   * - channel.step_mv
     - 1.18
     - 1.04
     - 1.32
     - extracted channel
   * - channel.untrimmed_mv
     - 0.064
     - -0.41
     - 1.08
     - extracted channel
   * - channel.code
     - 16
     - 15
     - 17
     - extracted channel
   * - channel.g_low_v
     - 2.26
     - 1.88
     - 2.67
     - extracted channel
   * - channel.g_shortfall_mv
     - -0.010
     - 0.005
     - -0.022
     - extracted channel
   * - sweep.error_0p50_mv
     - 0.75
     - 1.26
     - 0.78
     - extracted channel
   * - sweep.error_0p75_mv
     - 0.60
     - 1.01
     - 0.53
     - extracted channel
   * - sweep.error_1p00_mv
     - 0.35
     - 0.78
     - 0.28
     - extracted channel
   * - sweep.error_1p25_mv
     - 0.29
     - 0.72
     - 0.19
     - extracted channel
   * - sweep.error_1p50_mv
     - -0.037
     - 0.44
     - -0.18
     - extracted channel
   * - sweep.error_1p75_mv
     - -0.40
     - 0.17
     - -0.64
     - extracted channel
   * - sweep.error_2p00_mv
     - -0.60
     - -0.012
     - -0.92
     - extracted channel
   * - sweep.error_2p25_mv
     - -0.79
     - -0.29
     - -1.11
     - extracted channel
   * - sweep.error_2p50_mv
     - -1.16
     - -0.74
     - -1.38
     - extracted channel
   * - sweep.code
     - 16
     - 15
     - 17
     - extracted channel
   * - loop.gain_db
     - 60.8
     - 61.3
     - 56.4
     - extracted core and bias
   * - loop.ugb_mhz
     - 1.54
     - 1.69
     - 1.34
     - extracted core and bias
   * - logic.cases
     - 7581
     -
     -
     - RTL in Icarus
   * - logic.failures
     - 0
     -
     -
     - RTL in Icarus
   * - reset.unknown_outputs
     - 0
     -
     -
     - RTL in Icarus
   * - flow.setup_slack_ns
     - 99.2
     -
     -
     - routed logic, OpenROAD and OpenSTA
   * - flow.hold_slack_ns
     - 0.13
     -
     -
     - routed logic, OpenROAD and OpenSTA
   * - flow.violations
     - 0
     -
     -
     - routed logic, OpenROAD and OpenSTA


.. END GENERATED further

Settling against load
---------------------

The load bench (benches/load.spice) runs the core and bias alone at code 16 with done high, as after
calibration, and steps the input by the full scale down and then up into four column loads. Settling is
counted from the start of the slot to the last time the far end of the line leaves 8 mV of the input, and
the error is read 1 ns before the slot ends. The core is not trimmed in this bench, so the end errors hold
the untrimmed offset at 1.5 V. Their spread over the loads is the part that depends on the load.

.. BEGIN GENERATED load (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - corner
     - line, column
     - settle fall (us)
     - settle rise (us)
     - error fall (mV)
     - error rise (mV)
   * - tt
     - 1 kOhm, 2.5 pF
     - 1.18
     - 1.16
     - 0.65
     - -1.57
   * - tt
     - 2 kOhm, 5 pF
     - 1.30
     - 1.30
     - 0.76
     - -1.21
   * - tt
     - 2 kOhm, 10 pF
     - 1.53
     - 1.57
     - 0.45
     - -1.15
   * - tt
     - 900 Ohm, 12 pF
     - 1.51
     - 1.62
     - 0.11
     - -1.28
   * - ss_cold
     - 1 kOhm, 2.5 pF
     - 1.16
     - 1.14
     - 0.30
     - -2.36
   * - ss_cold
     - 2 kOhm, 5 pF
     - 1.27
     - 1.26
     - 0.25
     - -1.91
   * - ss_cold
     - 2 kOhm, 10 pF
     - 1.48
     - 1.50
     - -0.034
     - -1.75
   * - ss_cold
     - 900 Ohm, 12 pF
     - 1.49
     - 1.54
     - -0.28
     - -1.88
   * - ff_hot
     - 1 kOhm, 2.5 pF
     - 1.21
     - 1.20
     - 1.77
     - -0.40
   * - ff_hot
     - 2 kOhm, 5 pF
     - 1.36
     - 1.36
     - 2.11
     - -0.11
   * - ff_hot
     - 2 kOhm, 10 pF
     - 1.44
     - 1.68
     - 2.01
     - -0.094
   * - ff_hot
     - 900 Ohm, 12 pF
     - 1.83
     - 1.75
     - 2.13
     - -0.23


.. END GENERATED load

The falling step slows as the column grows, because the stage slews the column with the sink and the boost
(60 uA). The rising step is limited by the sampling phase and changes less. The specified load settles
well inside the 2.5 us limit at every corner, and so do the heavier columns of the table (900 Ohm into
12 pF, and 2 kOhm into 10 pF), which take longest at ff_hot. The channel with its calibration was run only
with the specified load.

Supplies
--------

The buffer samples the threshold of MD against vdd at the start of every slot and then holds the charge on
g. Within a slot g follows vdd through CG, and the column follows g, so a change of vdd after SAZ opens
moves the output one to one. The next slot samples again and removes almost all of it. The trim plates
swing from vddl, so vddl reaches g in proportion to the code, about 1 mV/V for each unit of the code.

The supply_step bench (benches/supply_step.spice) runs the core and bias alone at code 16 with done high
and the input at 1.5 V. It steps vdd by 50 mV with a 100 ns edge 2 us into slot 5, and vddl by 50 mV 2 us
into slot 8, each towards the middle of its range. The within-slot figure is the change of the
end-of-slot error in the slot of the step, divided by the step, and the next-slot figure is the change at
the end of the following slot. The currents are averaged over a settled slot before the steps, for the
core and bias with ibias; the comparator draws no bias current once done is high, and the logic is left
out. The channel power is the row power of the channel bench (full-scale steps, comparator and logic
included).

The error margin is the 5 mV limit less the channel's worst end-of-slot error at that corner. The allowed
changes divide that margin by the within-slot sensitivity. A supply change counts from the opening of SAZ
(0.45 us) to the hold of the column (3.75 us) of the same slot.

.. BEGIN GENERATED supply (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - corner
     - vdd within (mV/V)
     - vdd next (mV/V)
     - vddl within, code 16 (mV/V)
     - vddl next (mV/V)
     - vdd current (uA)
     - vddl current (uA)
     - channel power (uW)
     - error margin (mV)
     - vdd change allowed within a slot (mV)
     - vddl change allowed within a slot, code 16 (mV)
   * - tt
     - 1068
     - 1.30
     - -16.0
     - -0.78
     - 24.6
     - 0.11
     - 81.1
     - 3.80
     - 3.56
     - 237
   * - ss_cold
     - 1065
     - 0.88
     - -15.6
     - -0.48
     - 25.0
     - 0.093
     -
     - 3.74
     - 3.51
     - 240
   * - ff_hot
     - 1071
     - 1.82
     - -16.2
     - -0.54
     - 23.1
     - 0.17
     -
     - 3.60
     - 3.36
     - 223


.. END GENERATED supply

We draw these conclusions for the chip's supplies:

- vdd must stay within a few millivolts peak to peak over the 3.3 us from the opening of SAZ to the hold
  of the column (the allowed change in the table). Ripple and load steps of other circuits on vdd count in
  full, so the column buffers need a quiet, well decoupled vdd of their own.
- A slow drift of vdd after calibration counts only through the next-slot figure, so a drift across the
  whole 3.0 to 3.6 V range moves the error by that figure times 0.6 V, inside the margin, and the trim
  need not be run again. The held bench runs the code at the other supply end as well as at the other
  temperature end (section Code held across temperature and supply).
- vddl is far less critical, because its sensitivity is set by the code. At code 31 it would be about
  twice the figure at code 16 (scaled from the code, not simulated).
- The vdd and vddl changes of one slot share the same margin.

The figures are taken at 1.5 V. The next-slot figures were not measured at 0.5 or 2.5 V.

Calibration level
-----------------

The channel_cal_low and channel_cal_high benches are the channel bench with the input at 0.5 V or 2.5 V
through the eight calibration slots (slot 8 one code inside the range). The error rows take slots 8 to 16
after done, and the residual rows slot 8, the first whole slot after the comparator's release.

.. BEGIN GENERATED levels (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

`make calibration-level` (signoff run benches/calibration_level.toml), finished 2026-12-21 12:03 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - cal_low_error: end-of-slot error of the channel bench's steps after a calibration at 0.5 V
     - at most 5 mV
     - 1.20
     - 1.88
     - 1.40
     - extracted channel
   * - cal_low_residual: error after a calibration at 0.5 V, in trim steps measured in the same run
     - at most 1 steps
     - 0.64
     - 0.20
     - 0.61
     - extracted channel
   * - cal_high_error: end-of-slot error of the channel bench's steps after a calibration at 2.5 V
     - at most 5 mV
     - 1.92
     - 2.29
     - 2.12
     - extracted channel
   * - cal_high_residual: error after a calibration at 2.5 V, in trim steps measured in the same run
     - at most 1 steps
     - 0.018
     - 0.28
     - 0.059
     - extracted channel


.. END GENERATED levels

Code held across temperature and supply
---------------------------------------

The channel calibrates once after reset and then keeps its code while the chip warms up or cools down and
vdd moves inside its range. The held bench (benches/held.py, configuration signoff/held.toml) calibrates the
whole channel at 1.5 V at one corner, as the offset bench does, and then runs core and bias with the code it
found at the other end of the temperature range, at 3.0 V and at 3.6 V, through the channel bench's steps
(slots 8 to 16). Its twelve corners are typical, slow and fast silicon with the passives of the locked
corners, at -20 and 85 C and at either supply end, and each is named for where the channel calibrates. The
held runs leave the disabled comparator out. In the one run made both ways it moved the errors by at most
0.024 mV (design notes). Row held_error holds the worst step of both held runs to the 5 mV of the error row.

Two parts of the core keep the held code good across the range. The sampling boost ends at 0.12 us, so g and
s have nearly settled when SAZ opens (in the channel bench of the CI run g moves by at most 0.16 mV over the
last 40 ns before SAZ opens, at ff_hot, extracted channel), and the error that the trim removes follows the
settling time constant far less. MNC2 keeps MNC's drain near 0.7 V while o sits near g in auto-zero (row
bias_z_level), so that the sink carries nearly the same current in auto-zero and in the feedback phases at
either supply end.

.. BEGIN GENERATED held (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - calibrated at
     - code
     - residual at calibration (steps)
     - held at 3.0 V, worst step (mV)
     - held at 3.6 V, worst step (mV)
     - held at 3.0 V, at 1.5 V (mV)
     - held at 3.6 V, at 1.5 V (mV)
   * - tt_cold_low
     - 15
     - 0.49
     - 2.31
     - 3.01
     - 1.17
     - 2.12
   * - tt_cold_high
     - 16
     - 0.079
     - 1.52
     - 1.73
     - 0.13
     - 0.85
   * - tt_hot_low
     - 16
     - 0.15
     - 1.79
     - 0.96
     - -0.53
     - 0.11
   * - tt_hot_high
     - 16
     - 0.65
     - 1.79
     - 0.96
     - -0.53
     - 0.11
   * - ss_cold_low
     - 15
     - 0.42
     - 2.47
     - 3.08
     - 1.43
     - 2.24
   * - ss_cold_high
     - 16
     - 0.054
     - 1.69
     - 1.83
     - 0.40
     - 0.99
   * - ss_hot_low
     - 16
     - 0.31
     - 1.90
     - 1.22
     - -0.57
     - -0.046
   * - ss_hot_high
     - 17
     - 0.28
     - 2.93
     - 2.47
     - -1.59
     - -1.30
   * - ff_cold_low
     - 16
     - 0.22
     - 1.59
     - 2.15
     - 0.25
     - 1.07
   * - ff_cold_high
     - 16
     - 0.35
     - 1.59
     - 2.15
     - 0.25
     - 1.07
   * - ff_hot_low
     - 16
     - 0.30
     - 1.57
     - 1.27
     - -0.26
     - 0.45
   * - ff_hot_high
     - 17
     - 0.15
     - 2.66
     - 1.94
     - -1.33
     - -0.84


.. END GENERATED held

Offset and matching
-------------------

Column-to-column offset is what the calibration removes. The offset bench calibrates the whole channel at
1.5 V in 20 fixed-seed mismatch samples at tt on the extracted channel, and its rows in the table above
give the sigma after trim, the sigma before trim (code 16 with the half step, slot 2), and the residual and
calibration time of every sample. The comparator's own share is held by two rows: the threshold sigma over
20 mismatch samples of the comparator alone (threshold_spread bench, cold start, bisection over +-1.5 mV
to 23 uV, a sample at an end of the search fails), and its noise referred to the input (model bench,
estimate). Together they give the comparator's residual at 3 sigma against the 0.45 mV that the error
budget allows it. The model draws 1000 channels from its own terms (next section) at every corner, to give
the spread that 20 samples can't show, including the sampled noise of the comparator and the buffer,
which transient runs do not contain. Its record below gives the share of channels whose residual exceeds
one step at each corner.

Model of errors and noise
-------------------------

The model (model/equations.py) follows the charge that g holds after SAZ opens:

.. code-block:: text

    Vout - Vin = (Ctot·ΔVg - Σ C_gn·ΔV_n) / CS + (Vs - Vin at the opening of SAZ) + opening(V) + trim(code, done)

Its terms come from block simulations that the model bench makes at each corner in the same run: operating
points of the core with g held by a servo (finite loop gain against level), a transient of core and bias
with the comparator as load (injection of SAZ as it opens, the state of g and s at that instant, and the
move of the column as SOUT and SFB open at nine levels), the comparator's threshold after a cold start,
and two .noise runs whose integrated noise on g and on the preamplifier's input gates is the estimate of
the sampled kT/C noise. The capacitances are read from the extracted netlist. The bench then runs the
transistor sweep (the sweep bench's circuit and stimulus), evaluates the model at the transistors' final
code and reads the error at the same instant. The row model holds the worst difference over the nine
levels. The model also predicts its own final code from its error at the calibration level, the half step
and the threshold.

.. BEGIN GENERATED model (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss_cold
     - ff_hot
   * - worst model against transistors over the nine levels (mV)
     - 0.004
     - 0.021
     - 0.015
   * - transistors' final code
     - 16
     - 15
     - 17
   * - model's own final code
     - 16
     - 15
     - 17
   * - SAZ as it opens (mV)
     - 0.27
     - 0.12
     - 0.52
   * - sampling left unsettled when SAZ opens (mV)
     - -0.71
     - -0.83
     - -0.29
   * - s against in as SAZ opens, 1.5 V (mV)
     - 0.16
     - 0.18
     - 0.15
   * - finite loop gain, 0.5 V (mV)
     - 0.13
     - 0.12
     - 0.53
   * - finite loop gain, 1.5 V (mV)
     - 0.047
     - 0.022
     - 0.26
   * - finite loop gain, 2.5 V (mV)
     - -0.010
     - -0.028
     - 0.12
   * - SOUT and SFB as they open, 0.5 V (mV)
     - 0.56
     - 0.51
     - 0.56
   * - SOUT and SFB as they open, 1.5 V (mV)
     - 0.37
     - 0.26
     - 0.44
   * - SOUT and SFB as they open, 2.5 V (mV)
     - -0.18
     - -0.39
     - -0.047
   * - mean trim step (mV)
     - 1.19
     - 1.05
     - 1.34
   * - trim step of the drawn units alone, CU vddl / CS (mV)
     - 0.99
     - 0.89
     - 1.10
   * - half step (mV)
     - 0.55
     - 0.50
     - 0.61
   * - beta, CS over the capacitance of g
     - 0.39
     - 0.39
     - 0.39
   * - comparator threshold after a cold start (mV)
     - -0.11
     - 0.023
     - -0.12
   * - sampled noise of the buffer, estimate (uV rms)
     - 143
     - 127
     - 163
   * - kT/C held on each comparator input gate, before the input divider, estimate (uV rms)
     - 49.8
     - 43.8
     - 57.2
   * - comparator noise referred to the input, gates and preamp, estimate (uV rms)
     - 65.1
     - 57.9
     - 74.6
   * - offset sigma after trim, 1000 drawn channels, capacitor mismatch and noise only (mV)
     - 0.066
     - 0.44
     - 0.095
   * - worst residual of the same channels (steps)
     - 0.92
     - 0.67
     - 0.80
   * - share of the same channels over one step
     - 0
     - 0
     - 0


.. END GENERATED model

Two records are too long for CI and are made by `make linearity` and `make calibration` from the
parameters of the same whole run (`MODEL_RUN=build/signoff/column`). The first puts all 256 panel codes
through the model at the transistors' final code and gives the worst end-of-slot error, INL and DNL. The
second calibrates 1000 channels drawn with seed 20261220. Each channel has its own cap_cmim mismatch (1%
over the square root of the area in um2), a static random offset of the buffer and of the comparator, and
fresh draws of both sampled-noise estimates at every decision. The two static sigmas are those of the same
run's mismatch samples at tt (rows offset_sigma_untrimmed and threshold_sigma), taken at every corner. The
record gives the offset sigma after trim, the worst residual and the share of channels whose residual
exceeds one step. Failures are recorded as they come.

.. BEGIN GENERATED records (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. code-block:: text

   linearity, model with parameters from the model bench in build/signoff/column (extracted channel)
   tt: code 16: worst error 1.154 mV, INL 0.0322 LSB, DNL 0.0007 LSB
   ss_cold: code 15: worst error 1.273 mV, INL 0.0293 LSB, DNL 0.0008 LSB
   ff_hot: code 17: worst error 1.388 mV, INL 0.0261 LSB, DNL 0.0008 LSB

.. code-block:: text

   calibration, model with parameters from the model bench in build/signoff/column (extracted channel)
   random terms from the tt mismatch samples of the same run: untrimmed offset 0.118 mV, comparator threshold 0.044 mV sigma, taken at every corner
   tt: 1000 channels, seed 20261220: offset sigma after trim 0.134 mV (mean -0.031 mV), worst residual 0.80 steps, share over one step 0.0 %, final codes {16: 997, 17: 3}; noise per decision (estimates) buffer 143 uV rms, comparator 65 uV rms
   ss_cold: 1000 channels, seed 20261220: offset sigma after trim 0.428 mV (mean 0.131 mV), worst residual 0.73 steps, share over one step 0.0 %, final codes {15: 680, 16: 320}; noise per decision (estimates) buffer 127 uV rms, comparator 58 uV rms
   ff_hot: 1000 channels, seed 20261220: offset sigma after trim 0.139 mV (mean -0.177 mV), worst residual 0.73 steps, share over one step 0.0 %, final codes {16: 2, 17: 998}; noise per decision (estimates) buffer 163 uV rms, comparator 75 uV rms


.. END GENERATED records

Calibration logic
-----------------

trim_sar (rtl/trim_sar.sv) is held to three rows. The logic bench runs it in Icarus against a behavioural
channel (offset, trim step, half step and comparator threshold) over every offset across the trim range
and beyond both ends, both sides of every step boundary, codes 0 and 31, and a reset in the middle of a
search, and counts failures. The reset test drives every input unknown and then floating, pulls rst_n low,
and counts unknown outputs. The flow (flow/run.sh) takes the RTL through the kit's stock OpenROAD flow for
ihp-sg13g2 and times the routed netlist in OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners, one at a time, with a 5% derate early and late. The clock period is the 4 us slot. dec is
required 0.1 us before the clk edge that takes it, and trim and done 0.3 us after their edge, while ph_s
is still high.

Shared mode
-----------

A column of a micro-display is far narrower than the channel, so one calibrated channel can serve three
adjacent columns in turn, as a demultiplexed source driver does. The shared channel (cells/channel3.spice)
is the plain channel's four blocks with one more drawn leaf, the demultiplexer (cells/demux.spice). The core
drives bus, with its out and fb both on bus, and three equal sg13_hv transmission gates SD0 to SD2 connect
bus to the columns. Each column gets one 4 us slot of a line and then holds its level on its own line
capacitance until the end of the line. The comparator reads out0 behind SD0, so the charge that SOUT, SFB
and SD0 leave on column 0 at the calibration level is inside every decision and is trimmed.

.. code-block:: text

    in ──> core ── bus ─┬─SD0── out0 ──2k── 5p ──> comparator's out input
         (out, fb)      ├─SD1── out1 ──2k── 5p
                        └─SD2── out2 ──2k── 5p
    sel_k, ph_f ──> NAND, inverter ──> SDk closed only while both are high

Each SDk is 2 um NMOS and 4 um PMOS with half-size dummies on the column side, smaller than SAZ, so that
a held column sees little of bus. The demux is drawn with the three switches as one slice repeated, bus
contacted below the switches and each column above them, so bus and a column meet only across the
switch's own gate.

Pins of the shared channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

The shared channel has the plain channel's pins, with out replaced by three column outputs and three
select inputs added.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - pin
     - direction
     - level
     - function
   * - out0, out1, out2
     - output
     - 0.5 to 2.5 V
     - column lines, each 2 kOhm then 5 pF. The comparator reads out0
   * - sel0, sel1, sel2
     - input
     - vdd
     - column select, from the timing generator through 1 kOhm with 2 ns edges in every bench

Timing generator rules
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - rule
     - reason
   * - sel0 alone is high in slots 1 to 8 after reset
     - the calibration runs on column 0, whose held level the comparator reads
   * - exactly one select line is high while ph_f is high, and the lines change only while ph_f is low
       (the benches change them 0.2 us into a slot)
     - a switch closes only inside ph_f, so two columns are never joined through bus
   * - in carries the level of the column that the slot serves
     - the channel samples in at the start of every slot

The benches serve the columns in the order 0, 1, 2 from slot 9 on, one column a slot. The timing diagram
below is from the shared channel bench at tt.

.. image:: shared.png

`make shared-rules` breaks the second rule on purpose at tt, after a normal calibration, and compares
each broken slot with a twin slot of the same levels and history that keeps the rules. With two select
lines high in one slot, the two columns charge-share at the rise of ph_f and the loop then drives both
to the slot's level, so both end at the same value and the column that was not meant to be written loses
its level. With no select line high, the loop drives bus alone and rests near its normal error, g stays
in its normal range, and the held columns move only by what bus couples through the open switches, as in
any slot. In both cases the next slot is unchanged.

.. BEGIN GENERATED shared_rules (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

`make shared-rules` (benches/shared_rules.toml at tt, extracted shared channel), finished 2026-12-21 12:03 UTC.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - two lines high: error of column 1 at the end of the slot (mV)
     - 0.57
   * - two lines high: error of column 2, joined to column 1 (mV)
     - 0.58
   * - the same column in the twin slot that keeps the rules (mV)
     - 0.52
   * - two lines high: lowest g in the slot (V)
     - 2.59
   * - lowest g in the twin slot (V)
     - 2.42
   * - next slot, change against its twin (mV)
     - -0.006
   * - no line high: bus at the fall of ph_f against in (mV)
     - 0.12
   * - no line high: overshoot of bus (mV)
     - 5.92
   * - no line high: move of held column 1 (mV)
     - 0.054
   * - no line high: move of held column 2 (mV)
     - 0.054
   * - no line high: lowest g in the slot (V)
     - 2.58
   * - lowest g in the twin slot (V)
     - 2.49
   * - next slot, change against its twin (mV)
     - 0


.. END GENERATED shared_rules

Figures of the shared mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

The shared channel bench calibrates on column 0 at 1.5 V (slots 1 to 8) and then writes four lines of
three columns (slots 9 to 20). Over the four lines each column takes a full-scale rise, a full-scale
fall and a one-code step, and bus steps by up to 2 V from slot to slot. A column's error is read at the
end of its line, against the level written in its own slot, so the move of the held column is inside it.
The shared offset bench calibrates each mismatch sample and then writes one line at 1.5 V, one with column
0 at 0.5 V while columns 1 and 2 go to 2.5 V, and one the other way round. The difference between the
columns of one channel is taken at one level, so that the spread of the error over the level does not
count, and a column held while bus swings 2 V is compared with columns that were not. The demux alone is
held to the capacitance from bus to a held column and to the move of each column as its switch opens.

.. BEGIN GENERATED shared_rows (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

Rows of the shared channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff run signoff/shared.toml`, finished 2026-12-21 14:49 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - shared_error: each column's error at the end of its line against the level written in its own slot, full-scale and one-code steps rising and falling
     - at most 5 mV
     - 1.03
     - 0.81
     - 1.12
     - extracted shared channel
   * - shared_settle: settling of the driven column to within 8 mV from the start of its slot, every slot of the four lines
     - at most 2.5 us
     - 1.32
     - 1.29
     - 1.39
     - extracted shared channel
   * - shared_held_move: move of a held column from the end of its own slot to the end of its line while bus steps by up to 2 V for the others
     - at most 0.5 mV
     - 0.068
     - 0.069
     - 0.092
     - extracted shared channel
   * - shared_power: average vdd and vddl power over two lines of full-scale steps (slots 9 to 14), divided by the three columns
     - at most 50 uW
     - 27.9
     -
     -
     - extracted shared channel
   * - shared_cal_slots: slots from reset until calibration on column 0 holds its final code
     - at most 8 slots
     - 7
     - 7
     - 7
     - extracted shared channel
   * - shared_residual: column 0's error in slot 8, the last calibration slot at 1.5 V and the first whole one after done, in trim steps from slots 2 and 3 of the same run
     - at most 1 steps
     - 0.43
     - 0.003
     - 0.30
     - extracted shared channel
   * - shared_offset_sigma0: offset sigma of column 0 after trim at 1.5 V, read at the end of its line, fixed-seed mismatch
     - at most 2 mV
     - 0.53
     -
     -
     - extracted shared channel
   * - shared_offset_sigma1: offset sigma of column 1 after trim at 1.5 V, read at the end of its line, fixed-seed mismatch
     - at most 2 mV
     - 0.53
     -
     -
     - extracted shared channel
   * - shared_offset_sigma2: offset sigma of column 2 after trim at 1.5 V, read at the end of its line, fixed-seed mismatch
     - at most 2 mV
     - 0.53
     -
     -
     - extracted shared channel
   * - shared_offset_residual: worst column's offset after calibration, every mismatch sample, in trim steps measured in the same run
     - at most 1 steps
     - 0.54
     -
     -
     - extracted shared channel
   * - shared_column_difference: highest minus lowest offset of the three columns at one level, worst of 0.5, 1.5 and 2.5 V, every mismatch sample, held move and switch mismatch included
     - at most 0.5 mV
     - 0.12
     -
     -
     - extracted shared channel
   * - shared_offset_cal_slots: slots from reset until calibration holds its final code, every mismatch sample
     - at most 8 slots
     - 7
     -
     -
     - extracted shared channel
   * - opening_spread: highest minus lowest move of one column over 0.5, 1.5 and 2.5 V as its switch opens, worst column, the level-dependent part of SDk's opening charge that a calibration at one level leaves
     - at most 0.5 mV
     - 0.077
     - 0.082
     - 0.087
     - extracted demux
   * - opening_match: highest minus lowest move of the three columns at one level as their switches open, worst level, the systematic mismatch of the three switches held to a fifth of the 0.5 mV column-difference row
     - at most 0.1 mV
     - 0.002
     - 0.003
     - 0.003
     - extracted demux

Drawn demux alone
~~~~~~~~~~~~~~~~~

`signoff run signoff/demux.toml`, finished 2026-12-21 14:31 UTC, verdict PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - demux_bus_coupling: capacitance from bus to a held column with its switch open, switch and wiring together, worst of the three columns over bus and column levels of 0.5 to 2.5 V
     - at most 1.25 fF
     - 0.14
     - 0.14
     - 0.14
     - extracted demux


.. END GENERATED shared_rows

`make shared-offset` runs the shared offset bench with 24 further mismatch samples at tt and records it
below, failures included.

.. BEGIN GENERATED shared_records (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

`make shared-offset` (signoff sim signoff/shared.toml shared_offset at tt, 24 samples, seed 1), finished 2026-12-21 12:03 UTC.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - statistic
     - tt
     - source
   * - shared_offset_sigma0
     - at most 2 mV
     - sigma
     - 0.49
     - extracted shared channel
   * - shared_offset_sigma1
     - at most 2 mV
     - sigma
     - 0.49
     - extracted shared channel
   * - shared_offset_sigma2
     - at most 2 mV
     - sigma
     - 0.49
     - extracted shared channel
   * - shared_offset_residual
     - at most 1 steps
     - worst of 24 samples
     - 0.56
     - extracted shared channel
   * - shared_column_difference
     - at most 0.5 mV
     - worst of 24 samples
     - 0.15
     - extracted shared channel
   * - shared_offset_cal_slots
     - at most 8 slots
     - worst of 24 samples
     - 7
     - extracted shared channel


.. END GENERATED shared_records

Limitations of the shared mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Select rules.** The channel does not check the select lines. Two lines high inside ph_f join their
  columns, and the column that was not meant to be written takes the slot's level (section Timing
  generator rules).
- **Leakage of a held column.** At ff_hot a held column drifts by 3.4 to 4.3 uV/us (17 to 22 pA), four
  times the 5 pA budgeted for the off switch, mostly junction leakage of the column-side diffusions.
  Over the two held slots of a line that is at most 39 uV (shared channel bench at ff_hot, 2026-12-20,
  extracted channel with the demux's schematic). A
  longer line time would scale it.
- **Column difference and history.** The columns compared at one level were each written after a different
  step (at 0.5 V column 0 follows a 1 V fall, column 1 a 2 V fall, column 2 no step), and that history
  moves the column difference by up to 0.1 mV. It is part of what a panel shows, but it belongs to the
  channel, not to one column.
- **Held columns in the offset bench.** The offset bench never swings bus while column 1 holds, since
  columns 1 and 2 share a level in each of its lines. The shared channel bench's held move covers columns 0
  and 1 with 2 V swings both ways.
- **Demux alone.** The demux bench holds bus through 1 kOhm, so it cannot show how SOUT and SDk open
  together. SOUT opens on ph_f, one to two gate delays before SDk. The shared channel bench includes it.

Area per column
~~~~~~~~~~~~~~~

The blocks are not yet placed together, so the areas below are the sums of the drawn blocks' own areas
and leave out the wiring between them and trim_sar.

.. BEGIN GENERATED shared_area (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - channel
     - blocks
     - area (um2)
     - area per column (um2)
   * - plain
     - core, cmp_preamp, cmp_latch, bias
     - 81943
     - 81943
   * - shared
     - the same with demux
     - 83525
     - 27842


.. END GENERATED shared_area

Layout
------

Each analog block is drawn by its own Magic script from the kit's device generators, and each has a
configuration of kind analog that holds it to zero DRC errors, an LVS match and one or more rows on the
block alone (tables above). The blocks are not yet placed together in one layout, so the channel's area
below is the sum of the four and leaves out the wiring between them and trim_sar.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - block
     - matching as drawn
   * - core
     - trim array in common centroid with a dummy ring, CS and CG plates symmetric, MN and MNB units
       interdigitated
   * - cmp_preamp
     - eight 1 pF input plates in common centroid (ABBA over BAAB) with a ring of dummy plates, both input
       pairs and the loads interdigitated with end dummies, the two sides routed as mirror images, the
       auto-zero switches and their dummies placed alike, the tail units in one row
   * - cmp_latch
     - input pair in common centroid, cross-coupled pairs side by side, equalizer between x1 and x2, the
       whole latch including its SR latch mirrored about its centre line
   * - bias
     - mirror units of equal length in one row with end dummies, the PMOS diodes in a row of their own,
       rhigh resistors with nSD and EXTBlock added
   * - demux
     - the three switches with their gating as one slice drawn three times, bus contacted below the
       switches and each column above them, a metal copy of the next slice's bus contact beside the last

.. BEGIN GENERATED area (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - wiring capacitance (fF)
   * - core
     - 34451
     - 1257
   * - cmp_preamp
     - 40486
     - 1171
   * - cmp_latch
     - 2008
     - 136
   * - bias
     - 4999
     - 223
   * - channel, four blocks
     - 81943
     -


.. END GENERATED area

.. image:: layout.png

The demux (right) belongs to the shared channel only.

Plots
-----

`make datasheet` draws the plots with doc/plots.py and doc/plot_layout.py from the whole run of the last
`make check`, and writes the tables above. Each plot names its bench, corners, netlist and run folder at
the bottom.

.. image:: step.png

The falling (slot 11) and rising (slot 10) full-scale steps of the channel bench at tt, with the error
against the 8 mV band.

.. image:: calibration.png

The trim code and done at the end of each of the first eight slots of the channel bench at tt, and the
end-of-slot error of each trial.

.. image:: model.png

End-of-slot error against the panel code: the model over all 256 codes and the transistors at the nine
levels of the model bench, at each corner, and the difference of the two against the 1 mV of the row model.

.. image:: load.png

Settling time against load at the three corners, and the falling step into each load at tt.

.. image:: supply.png

The vdd and vddl steps of the supply_step bench at tt and the column's error through the slot of each step
and the slot after it.

Limitations
-----------

These are known and not fixed. Each is measured or estimated as stated.

- **Supply within a slot.** The output follows vdd one to one between the opening of SAZ and the hold of
  the column (section Supplies). This is inherent to a stage that samples its threshold against vdd.
- **Comparator noise and residual spread.** The transient benches are noiseless. The comparator's noise
  referred to the input is an estimate from .noise (row comparator_noise), and the model's 1000-channel
  record adds it to the random offsets to give the share of channels that a noisy decision leaves more
  than one step off.
- **Loop gain on the extracted core.** SAZ couples g to az (and so to o) by about 1.3 fF in the drawn
  core, which lowers the low-frequency loop gain by 4 to 6 dB against the schematic and widens the error's
  spread over the level (further figures, loop.gain_db and the sweep).
- **Trim step.** The TopMetal1 wiring over each trim unit makes the step larger than drawn (trim step
  terms of the model), so half a step at ff_hot exceeds the 0.55 mV that the budget gives quantisation.
- **Bias switch-over in slot 7.** en also turns the preamp's bias line off in the bias block while the
  buffer samples in slot 7. Slot 7 ends within 0.1 mV of slot 8 at the same code (channel bench, CI run of 5d877ca), but it
  is the calibration window's last slot with the comparator on and is not held to the error rows.
- **Latch nodes above vddl.** While the latch decides (slots 1 to 6), its inner nodes rise above vddl
  for 1.2 to 1.8 ns at the strobe's rise: lo1 and lo2 to 1.44 V at tt, 1.54 V at ff_hot and 1.32 V at
  ss_cold (vddl 1.08 V), and x1 and x2 to 1.34 V at tt and 1.49 V at ff_hot. After calibration the
  preamp outputs are clamped to vss and the latch makes no decision. Each rise of cmp_clk then lifts lo1
  and lo2 above vddl, higher than while the latch decides, and x1 and x2 with them at tt and ff_hot.
  Nothing pulls them back until cmp_clk falls, so they stay above vddl for the whole strobe (about 40 ns)
  of every slot in which cmp_clk runs. lo1 and lo2 reach 1.54 V at tt and 1.70 V at ff_hot at the
  strobe's rise and are still at 1.50 V and 1.56 V as it falls, and x1 and x2 reach 1.34 V at tt and
  1.55 V at ff_hot. At ss_cold lo1 and lo2 hold 1.36 V, and x1 and x2 reach 1.09 V. Each figure is the
  highest of its slots (extracted channel: the offset bench's deck with the comparator phases run on to
  slot 11 and the latch nodes saved, a development run of faf35c2 at tt, ss_cold and ff_hot, not part of
  CI). The crossed corner ss_cold_high (vddl 1.32 V) gave 1.38 V on x1 and x2 while the latch decides
  (schematic, threshold deck run by hand, design notes). The sg13_lv devices are rated 1.2 V nominal. No
  row watches these nodes.
- **First slot after power-up.** From a cold start the core alone ends its first slot about 0.4 V short
  of 2.5 V. The channel discards the first decision, and the first step of every bench comes later.
  Calibrated at 0.5 V, g rises up to 0.14 V above vdd while SAZ is open at ff_hot (record of
  `make calibration-level`, extracted channel).
- **Area.** The preamp's 4 pF input plates and its first stage make it the largest block (section
  Layout). The four blocks are drawn apart and not yet placed together with trim_sar.
- **Loads.** The channel with its calibration was run only with the specified load. The load bench runs
  the core and bias alone.
