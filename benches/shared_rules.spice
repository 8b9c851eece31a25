coulee-column shared channel with the select rules broken: two columns joined, then no column driven

.include "$ROOT/benches/dut3.spice"
.include "$ROOT/benches/buffer_phases.spice"

* SELECT WINDOWS
* Calibration on column 0 in slots 1 to 8 as in the shared channel bench. Slots 10 to 13 keep the
* rules and are the twins of slots 14 to 17, with the same levels, columns and bus history, except that
* sel1 and sel2 are both high in slot 14 and no line is high in slot 16. Edges 0.2 us into a slot.
Vw_sel0 w_sel0 0 PWL(0 1 32.2u 1 32.202u 0 44.2u 0 44.202u 1 48.2u 1 48.202u 0)
Vw_sel1 w_sel1 0 PWL(0 0 36.2u 0 36.202u 1 44.2u 1 44.202u 0 52.2u 0 52.202u 1 60.2u 1 60.202u 0)
Vw_sel2 w_sel2 0 PWL(0 0 32.2u 0 32.202u 1 36.2u 1 36.202u 0 48.2u 0 48.202u 1 56.2u 1 56.202u 0
+ 64.2u 0 64.202u 1)

* SELECT LINES
Xsel0 sel0 vdd w_sel0 on line_driver
Xsel1 sel1 vdd w_sel1 on line_driver
Xsel2 sel2 vdd w_sel2 on line_driver

* INPUT LEVEL PER SLOT
Vin in_source 0 PWL(0 1.5 40u 1.5 40.002u 0.5 44u 0.5 44.002u 2.5 52u 2.5 52.002u 1.5 56u 1.5
+ 56.002u 0.5 60u 0.5 60.002u 2.5)
Rin in_source in 10k

* SHARED CHANNEL AND COLUMNS
Xdut vdd vddl vss in out0 out1 out2 ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk clk rst_n
+ sel0 sel1 sel2 done trim0 trim1 trim2 trim3 trim4 dut3
Rline0 out0 column0 2k
Ccolumn0 column0 0 5p
Rline1 out1 column1 2k
Ccolumn1 column1 0 5p
Rline2 out2 column2 2k
Ccolumn2 column2 0 5p

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column0) v(column1) v(column2) v(in_source) v(vdd) v(vddl) v(ph_f) v(sel0) v(sel1) v(sel2)
+ v(xdut.xch.bus) v(xdut.xch.g) v(xdut.xch.o) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* Start from every node at zero, as at power-up, with the slot benches' trtol 7 and 4 ns step limit
set xtrtol=7
tran 2n 68u 0 4n uic
let bus = v(xdut.xch.bus)
let g = v(xdut.xch.g)
let o = v(xdut.xch.o)

* RULES KEPT, SLOTS 10 TO 13
meas tran column1_10 find v(column1) at=39.999u
meas tran column1_11 find v(column1) at=43.999u
meas tran column2_13 find v(column2) at=51.999u
meas tran g_low_twin_joined min g from=36.45u to=40u
meas tran g_high_twin_joined max g from=36.45u to=40u
meas tran g_low_twin_alone min g from=44.45u to=48u
meas tran g_high_twin_alone max g from=44.45u to=48u

* TWO COLUMNS JOINED, SLOT 14
meas tran column1_14 find v(column1) at=55.999u
meas tran column2_14 find v(column2) at=55.999u
meas tran bus_low_14 min bus from=52.5u to=55.75u
meas tran bus_high_14 max bus from=52.5u to=55.75u
meas tran g_low_joined min g from=52.45u to=56u
meas tran g_high_joined max g from=52.45u to=56u

* NEXT SLOT, COLUMN 1 AGAIN
meas tran column1_15 find v(column1) at=59.999u
meas tran column2_15 find v(column2) at=59.999u

* NO COLUMN DRIVEN, SLOT 16
* Ringing is looked for from 1.5 us, after the second phase's overshoot, to the fall of ph_f.
meas tran bus_16 find bus at=63.74u
meas tran bus_peak_16 max bus from=61u to=63.74u
meas tran bus_swing_16 pp bus from=61.5u to=63.74u
meas tran g_low_alone min g from=60.45u to=64u
meas tran g_high_alone max g from=60.45u to=64u
meas tran column1_16 find v(column1) at=63.999u
meas tran column2_16 find v(column2) at=63.999u

* NEXT SLOT, COLUMN 2 AGAIN
meas tran column2_17 find v(column2) at=67.999u
meas tran g_low_after_alone min g from=64.45u to=68u
meas tran g_high_after_alone max g from=64.45u to=68u

* FIGURES IN mV
let twin_joined = (column1_10 - 1.5) * 1000
let reference_low = (column1_11 - 0.5) * 1000
let reference_high = (column2_13 - 2.5) * 1000
let joined_column1 = (column1_14 - 1.5) * 1000
let joined_column2 = (column2_14 - 1.5) * 1000
let joined_apart = (column2_14 - column1_14) * 1000
let after_joined = (column1_15 - 0.5) * 1000
let after_joined_change = (column1_15 - column1_11) * 1000
let joined_held = (column2_15 - column2_14) * 1000
let alone_bus = (bus_16 - 2.5) * 1000
let alone_bus_overshoot = (bus_peak_16 - 2.5) * 1000
let alone_bus_swing = bus_swing_16 * 1000
let alone_held1 = (column1_16 - column1_15) * 1000
let alone_held2 = (column2_16 - column2_15) * 1000
let after_alone = (column2_17 - 2.5) * 1000
let after_alone_change = (column2_17 - column2_13) * 1000

echo "twin_joined_mv = $&twin_joined"
echo "reference_low_mv = $&reference_low"
echo "reference_high_mv = $&reference_high"
echo "joined_column1_mv = $&joined_column1"
echo "joined_column2_mv = $&joined_column2"
echo "joined_apart_mv = $&joined_apart"
echo "joined_bus_low_v = $&bus_low_14"
echo "joined_bus_high_v = $&bus_high_14"
echo "joined_g_low_v = $&g_low_joined"
echo "joined_g_high_v = $&g_high_joined"
echo "twin_joined_g_low_v = $&g_low_twin_joined"
echo "twin_joined_g_high_v = $&g_high_twin_joined"
echo "after_joined_mv = $&after_joined"
echo "after_joined_change_mv = $&after_joined_change"
echo "joined_held_mv = $&joined_held"
echo "alone_bus_mv = $&alone_bus"
echo "alone_bus_overshoot_mv = $&alone_bus_overshoot"
echo "alone_bus_swing_mv = $&alone_bus_swing"
echo "alone_g_low_v = $&g_low_alone"
echo "alone_g_high_v = $&g_high_alone"
echo "twin_alone_g_low_v = $&g_low_twin_alone"
echo "twin_alone_g_high_v = $&g_high_twin_alone"
echo "alone_held1_mv = $&alone_held1"
echo "alone_held2_mv = $&alone_held2"
echo "after_alone_mv = $&after_alone"
echo "after_alone_change_mv = $&after_alone_change"
echo "after_alone_g_low_v = $&g_low_after_alone"
echo "after_alone_g_high_v = $&g_high_after_alone"

set wr_singlescale
set wr_vecnames
wrdata rules.txt column0 column1 column2 in_source bus g o vdd vddl ph_f sel0 sel1 sel2 done
+ trim0 trim1 trim2 trim3 trim4
.endc
.end
