coulee-column core alone at a fixed code, steps of vdd and vddl at mid-scale

* The core and bias run alone at the start code with done high, as after calibration. The channel
* would add only the comparator, whose bias is off once done is high, at ten times the run time.
.include "$ROOT/benches/core_alone.spice"

* SUPPLY STEPS
* Each step is 50 mV towards the middle of the specified range, with a 100 ns edge, 2 us into
* slot 5 (vdd) and slot 8 (vddl). Slots 2 and 3 still drift by 30 uV after the cold start, so the
* first reference is slot 4.
.param vdd_step = {vdd < 3.3 ? 0.05 : -0.05}
.param vddl_step = {vddl < 1.2 ? 0.05 : -0.05}
Vvdd vdd 0 PWL(0 0 50n {vdd} 18u {vdd} 18.1u {vdd + vdd_step})
Vvddl vddl 0 PWL(0 0 50n {vddl} 30u {vddl} 30.1u {vddl + vddl_step})

* INPUT AND COLUMN
Vin in_source 0 1.5
Rin in_source in 10k
Rline out column 2k
Ccolumn column 0 5p

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column) v(in_source) v(vdd) v(vddl) i(vvdd) i(vvddl)
* Start from every node at zero, as at power-up
tran 2n 36u 0 20n uic

* END-OF-SLOT LEVELS
meas tran column_3 find v(column) at=11.999u
meas tran column_4 find v(column) at=15.999u
meas tran column_5 find v(column) at=19.999u
meas tran column_6 find v(column) at=23.999u
meas tran column_7 find v(column) at=27.999u
meas tran column_8 find v(column) at=31.999u
meas tran column_9 find v(column) at=35.999u
let error = (column_4 - 1.5) * 1000
let drift = (column_4 - column_3) * 1000

* SENSITIVITIES IN mV/V
meas tran vdd_before find v(vdd) at=17.9u
meas tran vdd_after find v(vdd) at=19.9u
meas tran vddl_before find v(vddl) at=29.9u
meas tran vddl_after find v(vddl) at=31.9u
let vdd_within = (column_5 - column_4) / (vdd_after - vdd_before) * 1000
let vdd_next = (column_6 - column_4) / (vdd_after - vdd_before) * 1000
let vdd_later = (column_7 - column_4) / (vdd_after - vdd_before) * 1000
let vddl_within = (column_8 - column_7) / (vddl_after - vddl_before) * 1000
let vddl_next = (column_9 - column_7) / (vddl_after - vddl_before) * 1000

* SUPPLY CURRENT OVER A SETTLED SLOT
let vdd_current = -i(vvdd)
let vddl_current = -i(vvddl)
meas tran vdd_average avg vdd_current from=12u to=16u
meas tran vddl_average avg vddl_current from=12u to=16u
let vdd_ua = vdd_average * 1e6
let vddl_ua = vddl_average * 1e6

echo "error_mv = $&error"
echo "reference_drift_mv = $&drift"
echo "vdd_within_mv_per_v = $&vdd_within"
echo "vdd_next_mv_per_v = $&vdd_next"
echo "vdd_later_mv_per_v = $&vdd_later"
echo "vddl_within_mv_per_v = $&vddl_within"
echo "vddl_next_mv_per_v = $&vddl_next"
echo "vdd_current_ua = $&vdd_ua"
echo "vddl_current_ua = $&vddl_ua"
set wr_singlescale
set wr_vecnames
let column = v(column)
let in_source = v(in_source)
let vdd = v(vdd)
let vddl = v(vddl)
wrdata supply_step.txt column in_source vdd vddl vdd_current vddl_current
.endc
.end
