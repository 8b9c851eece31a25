coulee-column channel, cold-start calibration then a sweep of nine levels

.include "$ROOT/benches/slot_timing.spice"

* INPUT LEVEL PER SLOT
Vin in_source 0 PWL(0 1.5 28u 1.5 28.002u 0.5 32u 0.5 32.002u 0.75 36u 0.75 36.002u 1.0
+ 40u 1.0 40.002u 1.25 44u 1.25 44.002u 1.5 48u 1.5 48.002u 1.75 52u 1.75 52.002u 2.0
+ 56u 2.0 56.002u 2.25 60u 2.25 60.002u 2.5)
Rin in_source in 10k

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column) v(in_source) v(vddl) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* Start from every node at zero, as at power-up, instead of an operating point of the unpowered circuit.
* ngspice would lower trtol to 1 for the XSPICE devices. trtol 7 with a 4 ns step limit stays within
* 0.05 mV of a run at reltol 1e-5 and 2 ns, while a 20 ns limit left the column about 0.5 mV off.
set xtrtol=7
tran 2n 64u 0 4n uic
set wr_singlescale
set wr_vecnames
wrdata slots.txt column in_source vddl done trim0 trim1 trim2 trim3 trim4
.endc
.end
