coulee-column core alone, three slots with a fixed trim code into the column load

* SUPPLIES AND REFERENCE
Vvdd vdd 0 PWL(0 0 50n {vdd})
Vvddl vddl 0 PWL(0 0 50n {vddl})
Iibias vdd ibias PWL(0 0 50n 2u)

* PHASES, ONE SLOT PERIOD, 1 kOhm SOURCES WITH 2 ns EDGES
Vph_s ph_s_source 0 PULSE(0 {vdd} 0 2n 2n 0.478u 4u)
Rph_s ph_s_source ph_s 1k
Vph_az ph_az_source 0 PULSE(0 {vdd} 0 2n 2n 0.448u 4u)
Rph_az ph_az_source ph_az 1k
Vph_b ph_b_source 0 PWL(0 0 2n {vdd} 0.12u {vdd} 0.122u 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 4u 0) r=0
Rph_b ph_b_source ph_b 1k
Vph_f ph_f_source 0 PULSE(0 {vdd} 0.5u 2n 2n 3.248u 4u)
Rph_f ph_f_source ph_f 1k

* TRIM HELD AT ITS START CODE, HALF STEP OFF
Vtrim4 trim4_source 0 {vddl}
Rtrim4 trim4_source trim4 1k
Vtrim_low trim_low 0 0
Rtrim3 trim_low trim3 1k
Rtrim2 trim_low trim2 1k
Rtrim1 trim_low trim1 1k
Rtrim0 trim_low trim0 1k
Vdone done_source 0 {vddl}
Rdone done_source done 1k
Ren trim_low en 1k

* INPUT: 1.5 V, then full-scale steps down and up
Vin in_source 0 PWL(0 1.5 4u 1.5 4.002u 0.5 8u 0.5 8.002u 2.5)
Rin in_source in 10k

* CORE, BIAS AND COLUMN
* The bias block is not drawn. Its schematic is included here as the core's fixture, since a cell
* listed without a layout leaves the row met on the schematic only.
.include "$ROOT/cells/bias.spice"
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias
Xcore vdd vddl 0 in out out o o g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core
Rline out column 2k
Ccolumn column 0 5p

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column) v(in_source) v(g) v(vdd)
* Start from every node at zero, as at power-up
* The channel's slot benches use a 4 ns step limit, since 20 ns left their column about 0.5 mV off.
tran 2n 12u 0 4n uic
meas tran column_2 find v(column) at=7.99u
meas tran column_3 find v(column) at=11.99u
meas tran g_sampled_3 find v(g) at=8.44u
let error_2 = abs(column_2 - 0.5) * 1000
let error_3 = abs(column_3 - 2.5) * 1000
let worst = error_2
if error_3 > error_2
  let worst = error_3
end
let g_below_vdd = v(vdd)[length(v(vdd)) - 1] - g_sampled_3
echo "error_mv = $&worst"
echo "error_low_mv = $&error_2"
echo "error_high_mv = $&error_3"
echo "g_below_vdd_v = $&g_below_vdd"
set wr_singlescale
set wr_vecnames
wrdata core_slot.txt v(column) v(in_source) v(g)
.endc
.end
