coulee-column shared channel, calibration on column 0 then four lines of three columns

.include "$ROOT/benches/shared_timing.spice"

* INPUT LEVEL PER SLOT
* Calibration at 1.5 V, then lines of columns 0, 1 and 2. Over the four lines each column takes a
* full-scale rise, a full-scale fall and a one-code step, and bus steps by up to 2 V every slot.
Vin in_source 0 PWL(0 1.5 32u 1.5 32.002u 0.5 36u 0.5 36.002u 2.5 40u 2.5 40.002u 0.5
+ 44u 0.5 44.002u 2.5 48u 2.5 48.002u 0.5 52u 0.5 52.002u 2.5 56u 2.5 56.002u 2.4922
+ 60u 2.4922 60.002u 0.5078 64u 0.5078 64.002u 0.5 68u 0.5 68.002u 0.5 72u 0.5 72.002u 2.5
+ 76u 2.5 76.002u 0.5078)
Rin in_source in 10k

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column0) v(column1) v(column2) v(in_source) v(vdd) v(vddl) i(vvdd) i(vvddl) v(done)
+ v(sel0) v(sel1) v(sel2) v(xdut.xch.bus) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* Start from every node at zero, as at power-up, instead of an operating point of the unpowered circuit.
* trtol 7 and the 4 ns step limit of the plain channel's slot benches.
set xtrtol=7
tran 2n 80u 0 4n uic
let supply_current = -i(vvdd)
let logic_current = -i(vvddl)
let bus = v(xdut.xch.bus)
set wr_singlescale
set wr_vecnames
wrdata slots.txt column0 column1 column2 in_source vdd vddl supply_current logic_current done
+ sel0 sel1 sel2 bus trim0 trim1 trim2 trim3 trim4
.endc
.end
