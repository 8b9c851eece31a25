.include "$ROOT/benches/dut.spice"
.include "$ROOT/benches/buffer_phases.spice"

* CHANNEL AND COLUMN
Xdut vdd vddl vss in out ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk clk rst_n done
+ trim0 trim1 trim2 trim3 trim4 dut
Rline out column 2k
Ccolumn column 0 5p
