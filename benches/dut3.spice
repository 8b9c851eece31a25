.include "$ROOT/cells/channel3.spice"
.include "$ROOT/benches/calibration_logic.spice"

.subckt dut3 vdd vddl vss in out0 out1 out2 ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk clk rst_n
+ sel0 sel1 sel2 done trim0 trim1 trim2 trim3 trim4
Xch vdd vddl vss in out0 out1 out2 ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk en
+ sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 done dec channel3
Xlogic vddl vss clk rst_n dec done en trim0 trim1 trim2 trim3 trim4 calibration_logic
.ends dut3
