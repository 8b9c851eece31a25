coulee-column shared channel offset, calibration on column 0 then three lines of three columns

.include "$ROOT/benches/shared_timing.spice"

* INPUT LEVEL PER SLOT
* Calibration at 1.5 V, then a line at 1.5 V, a line with column 0 at 0.5 V and columns 1 and 2 at
* 2.5 V, and a line with the levels swapped, so that column 0 holds while bus swings 2 V away from it.
Vin in_source 0 PWL(0 1.5 44u 1.5 44.002u 0.5 48u 0.5 48.002u 2.5 60u 2.5 60.002u 0.5)
Rin in_source in 10k

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column0) v(column1) v(column2) v(in_source) v(vdd) v(vddl) v(done) v(sel0) v(sel1) v(sel2)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* Start from every node at zero, as at power-up, instead of an operating point of the unpowered circuit.
* trtol 7 and the 4 ns step limit of the plain channel's slot benches.
set xtrtol=7
tran 2n 68u 0 4n uic
set wr_singlescale
set wr_vecnames
wrdata slots.txt column0 column1 column2 in_source vdd vddl done sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4
.endc
.end
