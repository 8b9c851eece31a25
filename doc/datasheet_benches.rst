Datasheet benches
=================

The buffer samples the threshold of MD against vdd at the start of every slot and then holds the charge on
g. Within a slot g therefore follows vdd through CG, and the column follows g, so a change of vdd after
SAZ opens moves the output one to one. The next slot samples again and removes it. The trim plates swing
from vddl, so vddl reaches g in proportion to the code. These benches measure both effects and the
settling of the stage into other column loads, for the datasheet.

Both benches run the core and bias alone at the start code (10000) with done high, as after calibration,
from a cold start. The phase lines follow vdd through 1 kOhm with 2 ns edges, and trim4 and done come from
vddl through 1 kOhm. The comparator is left out because its bias is off once done is high. A slot of the
core alone takes under 2 s, against 16 to 21 s for the whole channel.

=========================== ===========================================================================
bench                       what it does
=========================== ===========================================================================
benches/supply_step.spice   input at 1.5 V into 2 kOhm and 5 pF, nine slots; a 50 mV step of vdd 2 us
                            into slot 5 and of vddl 2 us into slot 8, each towards the middle of its
                            range, with a 100 ns edge
benches/load.spice          full-scale steps down (slot 3) and up (slot 4) into four column loads, one
                            run each; benches/load.py measures every run
=========================== ===========================================================================

No row uses these benches, so `signoff run` does not run them and CI does not either. `make plots` runs
them with `signoff sim` at tt, ss_cold and ff_hot and draws the plots below. Every figure on this page comes
from `make plots` of 2026-12-20 on the extracted core (bias and comparator as schematics):

* `signoff sim signoff/column.toml channel --corner tt -j 3 --out build/plots/channel`
* `signoff sim signoff/column.toml load supply_step --corner tt,ss_cold,ff_hot -j 3 --out build/plots/corners`

The channel figures at ss_cold and ff_hot come from
`signoff sim signoff/column.toml channel --corner ss_cold,ff_hot -j 2` of the same day and sources.

Supply sensitivity
------------------

The within-slot figure is the change of the end-of-slot error in the slot of the step, divided by the
step. The next-slot figure is the change at the end of the following slot, after sampling again. The
reference is slot 4 for vdd and slot 7 for vddl. Slots 2 and 3 still drift by about 30 uV after the cold
start, while later settled slots agree within 7 uV, so the next-slot figures are good to about 0.4 mV/V.

=========== ================ ============== ================= =============== ===============
corner      vdd within       vdd next       vddl within       vddl next       error at 1.5 V
            (mV/V)           (mV/V)         (mV/V, code 16)   (mV/V)          (mV, code 16)
=========== ================ ============== ================= =============== ===============
tt          1067.7           2.2            -15.9             -0.6            0.77
ss_cold     1064.7           0.4            -15.8             -0.7            0.08
ff_hot      1071.1           4.3            -16.2             -0.3            3.50
=========== ================ ============== ================= =============== ===============

The within-slot vddl figure comes from the plates that are up after sampling, about 1.0 mV/V for each unit
of the code. At the codes that the channel reaches (17, 16 and 19 at tt, ss_cold and ff_hot) it is about
17, 16 and 19 mV/V, and at code 31 it would be about 31 mV/V (scaled from the measured code, not
simulated). Raising vddl lowers the output.

Supply quality
--------------

The error limit is 5 mV at the end of the slot. What the channel bench leaves of it at each corner is the
margin that the supplies may use. A supply change counts from the opening of SAZ (0.45 us) to the hold of
the column (3.75 us) in the same slot.

=========== ============= ========= ========================= ============================
corner      channel error margin    vdd change within a slot  vddl change within a slot
            (mV)          (mV)      (mV)                      (mV, at the channel's code)
=========== ============= ========= ========================= ============================
tt          1.41          3.59      3.4                       210
ss_cold     1.16          3.84      3.6                       240
ff_hot      2.05          2.95      2.8                       150
=========== ============= ========= ========================= ============================

We draw these conclusions for the chip's supplies:

* vdd must stay within about 2.8 mV peak to peak over any 3.3 us window of a slot. Ripple and load steps
  of the panel driver count in full, so the column buffers need a quiet, well decoupled vdd of their own.
  A ripple of 15 mV amplitude at 1 MHz would move the error by up to 16 mV.
* A slow drift of vdd after calibration counts only through the next-slot figure. Across the whole range
  of 3.0 to 3.6 V it would move the error by 2.6 mV at the rate measured at ff_hot, inside the margin, so
  the trim need not be run again.
* vddl is far less critical. It may move by 150 mV within a slot at ff_hot (about 95 mV at code 31), and
  its slow drift moves the error by less than 0.2 mV across 1.08 to 1.32 V.
* The margin is shared, so the vdd and vddl changes of one slot together must stay inside it.

These figures are taken at 1.5 V. The mechanism does not depend on the level, but the next-slot figures
were not measured at 0.5 or 2.5 V.

Settling against load
---------------------

Settling is measured at the far end of the line to within 8 mV of the input, from the start of the slot,
and the error at the end of the slot after ph_f has fallen. The core runs at code 16, so the end errors are
untrimmed and contain the offset that the trim removes (the error at 1.5 V in the table above). Their
spread over the loads is the part that depends on the load.

=========== =============== ========== ========== ========== ==========
corner      line, column    settle     settle     error      error
                            fall (us)  rise (us)  fall (mV)  rise (mV)
=========== =============== ========== ========== ========== ==========
tt          1 kOhm, 2.5 pF  1.14       1.14       1.54       -0.90
tt          2 kOhm, 5 pF    1.26       1.27       1.66       -0.51
tt          2 kOhm, 10 pF   1.71       1.52       1.32       -0.47
tt          900 Ohm, 12 pF  2.21       1.57       0.94       -0.60
ss_cold     1 kOhm, 2.5 pF  1.13       1.13       0.95       -1.80
ss_cold     2 kOhm, 5 pF    1.23       1.24       0.93       -1.32
ss_cold     2 kOhm, 10 pF   1.56       1.46       0.60       -1.17
ss_cold     900 Ohm, 12 pF  2.04       1.50       0.33       -1.29
ff_hot      1 kOhm, 2.5 pF  1.16       1.16       4.25       1.85
ff_hot      2 kOhm, 5 pF    1.29       1.31       4.63       2.15
ff_hot      2 kOhm, 10 pF   2.22       1.58       4.76       2.16
ff_hot      900 Ohm, 12 pF  2.79       1.65       5.15       2.04
=========== =============== ========== ========== ========== ==========

The specified load (2 kOhm, 5 pF) settles in 1.23 to 1.31 us, as in the channel bench. The falling step
slows with the capacitance because the stage slews the column with the sink and boost (40 uA), while the
rising step is limited by sampling and changes less. 900 Ohm into 12 pF falls in 2.79 us at ff_hot, beyond
the 2.5 us that the specified load must meet, and 2 kOhm into 10 pF takes 2.22 us there. The end error
moves by at most 0.9 mV over the four loads at any corner, so we expect a column of up to 12 pF to land
within the error limit after trim. The channel itself was not run with these loads.

Supply current
--------------

The supply_step bench averages the current of each supply over slot 4, a settled slot at 1.5 V with done
high. It covers the core and bias with ibias. The comparator draws no bias current once done is high, and
the logic is not included. The average power of the whole channel on full-scale steps is the channel
bench's power_uw.

=========== ============= ============== ===================
corner      vdd (uA)      vddl (uA)      channel power (uW)
=========== ============= ============== ===================
tt          21.4          0.11           70.8
ss_cold     21.4          0.09           64.3
ff_hot      20.9          0.17           75.7
=========== ============= ============== ===================

Plots
-----

doc/plots.py draws the plots from the run folders that `make plots` leaves in build/plots. Each plot names
its bench, corners, netlist and run folder at the bottom.

* doc/step.png: the falling (slot 11) and rising (slot 10) full-scale steps of the channel bench at tt,
  with the column's error against the 8 mV band.
* doc/calibration.png: the trim code and done at the end of each of the first eight slots of the channel
  bench at tt, and the end-of-slot error of each trial.
* doc/load.png: settling time against load at the three corners, and the falling step into each load at tt.
* doc/supply.png: the vdd and vddl steps of the supply_step bench at tt and the column's error through the
  slot of each step and the slot after it.

`python3 doc/plots.py --model FILE` draws doc/model.png, the end-of-slot error of the model and of the
transistors against the input level. FILE starts with one or more lines beginning with #, which become the
plot's source line and must name the run and netlist. Then comes the header `level_v model_mv transistor_mv`
and one row of three numbers for each level. The model bench is not built yet, so this plot is not made by
`make plots`.

.. image:: step.png
.. image:: calibration.png
.. image:: load.png
.. image:: supply.png
