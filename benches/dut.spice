.include "$ROOT/cells/channel.spice"
.include "$ROOT/benches/calibration_logic.spice"

.subckt dut vdd vddl vss in out ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk clk rst_n done
+ trim0 trim1 trim2 trim3 trim4
Xch vdd vddl vss in out ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk en
+ trim0 trim1 trim2 trim3 trim4 done dec channel
Xlogic vddl vss clk rst_n dec done en trim0 trim1 trim2 trim3 trim4 calibration_logic
.ends dut
