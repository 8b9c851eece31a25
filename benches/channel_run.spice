.options method=gear reltol=1e-4 num_threads=1

.control
save v(column) v(in_source) v(vdd) v(vddl) i(vvdd) i(vvddl) v(ph_az) v(done) v(xdut.xch.g)
+ v(xdut.xch.xcmp.outp) v(xdut.xch.xcmp.outn) v(xdut.xch.xcmp.xpre.ga) v(xdut.xch.xcmp.xpre.gb)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* Start from every node at zero, as at power-up, instead of an operating point of the unpowered circuit.
* ngspice would lower trtol to 1 for the XSPICE devices. trtol 7 with a 4 ns step limit stays within
* 0.05 mV of a run at reltol 1e-5 and 2 ns, while a 20 ns limit left the column about 0.5 mV off.
set xtrtol=7
tran 2n 64u 0 4n uic
let supply_current = -i(vvdd)
let logic_current = -i(vvddl)
let g = v(xdut.xch.g)
let outp = v(xdut.xch.xcmp.outp)
let outn = v(xdut.xch.xcmp.outn)
let gate_a = v(xdut.xch.xcmp.xpre.ga)
let gate_b = v(xdut.xch.xcmp.xpre.gb)
set wr_singlescale
set wr_vecnames
wrdata slots.txt column in_source vdd vddl supply_current logic_current ph_az done g outp outn
+ gate_a gate_b trim0 trim1 trim2 trim3 trim4
.endc
