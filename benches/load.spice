coulee-column core alone at a fixed code, full-scale steps into four column loads

* The core and bias run alone at the start code with done high. Settling depends on the stage and
* the load, and the comparator is off once done is high, so the channel would only lengthen the run.
.include "$ROOT/benches/core_alone.spice"

* SUPPLIES
Vvdd vdd 0 PWL(0 0 50n {vdd})
Vvddl vddl 0 PWL(0 0 50n {vddl})

* INPUT: 2.5 V, then full-scale steps down and up
* The first slot from a cold start ends about 0.4 V short of 2.5 V, so the falling step starts
* from the second.
Vin in_source 0 PWL(0 2.5 8u 2.5 8.002u 0.5 12u 0.5 12.002u 2.5)
Rin in_source in 10k

* COLUMN
.param line_resistance = 2k
.param column_capacitance = 5p
Rline out column {line_resistance}
Ccolumn column 0 {column_capacitance}

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column) v(in_source)
set wr_singlescale
set wr_vecnames
compose resistances values 1000 2000 2000 900
compose capacitances values 2.5e-12 5e-12 10e-12 12e-12
let index = 0
foreach load 1k_2p5 2k_5p 2k_10p 900_12p
  let resistance = resistances[index]
  let capacitance = capacitances[index]
  alterparam line_resistance = $&resistance
  alterparam column_capacitance = $&capacitance
  reset
* Start from every node at zero, as at power-up, with the 4 ns step limit of the channel's slot benches
  tran 2n 16u 0 4n uic
  let column = v(column)
  let in_source = v(in_source)
  set file = "load_{$load}.txt"
  wrdata $file column in_source
  let index = index + 1
end
.endc
.end
