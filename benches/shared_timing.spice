.include "$ROOT/benches/dut3.spice"
.include "$ROOT/benches/buffer_phases.spice"

* SELECT WINDOWS
* sel0 alone through the calibration window and slot 9, then one line a slot in the order 0, 1, 2.
* Each changes 0.2 us into a slot, while ph_f is low.
Vw_sel0 w_sel0 0 PWL(0 1 36.2u 1 36.202u 0 44.2u 0 44.202u 1 48.2u 1 48.202u 0 56.2u 0 56.202u 1
+ 60.2u 1 60.202u 0 68.2u 0 68.202u 1 72.2u 1 72.202u 0)
Vw_sel1 w_sel1 0 PWL(0 0 36.2u 0 36.202u 1 40.2u 1 40.202u 0 48.2u 0 48.202u 1 52.2u 1 52.202u 0
+ 60.2u 0 60.202u 1 64.2u 1 64.202u 0 72.2u 0 72.202u 1 76.2u 1 76.202u 0)
Vw_sel2 w_sel2 0 PWL(0 0 40.2u 0 40.202u 1 44.2u 1 44.202u 0 52.2u 0 52.202u 1 56.2u 1 56.202u 0
+ 64.2u 0 64.202u 1 68.2u 1 68.202u 0 76.2u 0 76.202u 1 80.2u 1 80.202u 0)

* SELECT LINES
Xsel0 sel0 vdd w_sel0 on line_driver
Xsel1 sel1 vdd w_sel1 on line_driver
Xsel2 sel2 vdd w_sel2 on line_driver

* SHARED CHANNEL AND COLUMNS
Xdut vdd vddl vss in out0 out1 out2 ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk clk rst_n
+ sel0 sel1 sel2 done trim0 trim1 trim2 trim3 trim4 dut3
Rline0 out0 column0 2k
Ccolumn0 column0 0 5p
Rline1 out1 column1 2k
Ccolumn1 column1 0 5p
Rline2 out2 column2 2k
Ccolumn2 column2 0 5p
