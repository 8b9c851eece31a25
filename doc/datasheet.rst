coulee-column datasheet
=======================

coulee-column is a column buffer for an IHP SG13G2 micro-display source driver. One instance drives one
column of an 8-bit panel, 2 kOhm of line into 5 pF, from 0.5 to 2.5 V (7.8 mV a code), and lands within 5 mV
of its input by the end of a 4 us slot. The buffer is an offset-cancelled PMOS common-source stage. The
threshold of its sg13_hv driver is sampled on cap_cmim capacitors at the start of every slot, and two
negative-feedback phases follow. A 5-bit binary cap_cmim trim on the sampling node, about 1 mV a step over
+-15.5 mV, is set once after reset by an auto-zeroed comparator and successive-approximation logic, and
then held. Matching between columns is what the trim is for, since offset that differs from column to
column shows on the panel as vertical stripes.

.. code-block:: text

    in ──SIN──┐          ┌──────────── core ─────────────┐
              s ══CS══ g ┤MD  sg13_hv pmos, source vdd    │
    fb ──SFB──┘    ║     │MC  cascode on vcp              │
                CG,trim  o──SOUT── out ──2k── 5p (column) │
                SAZ: g─o │MNC cascode on vcn              │
                         │MN  10 uA sink, MNB 30 uA boost │
                         └────────────────────────────────┘
    in, out ──> cmp_preamp (AC-coupled, auto-zeroed, hv) ──> cmp_latch (lv) ──dec──> trim_sar ──trim[4:0]──> core
    ibias ──> bias (vbn, vbnb, vcn, vcp, vbp)

Every figure below names the run that made it and whether it comes from the extracted layout of the core,
from schematics, or from the model. In the whole runs the core is simulated from its extracted netlist
(capacitance only). The comparator and the bias are not drawn, so they are schematics, and trim_sar is
co-simulated in Verilator from its RTL.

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
     - from the column DAC, 10 kOhm source in every bench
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
     - 0.000 to 0.250, 0.500 to 1.000
     - MNB adds 30 uA to the sink.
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
     - plate A on out, plate B stays on in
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
    ph_b    ‾‾‾‾‾_____‾‾‾‾‾‾‾‾‾‾____________________________________________________________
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
and the comparator ignores them once done is high, so the timing generator may keep them running.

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

Electrical characteristics
--------------------------

Every figure is judged at the three corners below, with the column load of 2 kOhm and 5 pF, ibias of 2 uA
and the input fed through 10 kOhm. The passives follow the process (worst case for slow, best case for
fast). The crossed corners of signoff/crossed.toml add the other ends of the ranges.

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

The tables below are written by doc/datasheet.py from the whole runs of CI, so they always hold the
figures of one run. A row's value at a corner is its worst over that corner's runs, and the range where
a row has a lower and an upper limit. "reported" marks a figure that no limit holds.

.. BEGIN FIGURES

.. END FIGURES
