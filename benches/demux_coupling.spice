coulee-column demux alone, capacitance from bus to each held column with every switch open

* SUPPLY
Vvdd vdd 0 {vdd}

* LINES, 1 kOhm SOURCES
* ph_f and the select lines low hold every switch open, as for a column held while another is written.
Vlow low 0 0
Rph_f low ph_f 1k
Rsel0 low sel0 1k
Rsel1 low sel1 1k
Rsel2 low sel2 1k

* BUS AND HELD COLUMNS
* The coupled current is read in each column's hold source and divided by the voltage at bus itself,
* so the 1 kOhm sources drop out of the figure.
Vbus bus_source 0 dc 1.5 ac 1
Rbus bus_source bus 1k
Vhold0 hold0 0 1.5
Rhold0 hold0 out0 1k
Vhold1 hold1 0 1.5
Rhold1 hold1 out1 1k
Vhold2 hold2 0 1.5
Rhold2 hold2 out2 1k

Xdemux vdd 0 bus out0 out1 out2 ph_f sel0 sel1 sel2 demux

.options method=gear reltol=1e-4 num_threads=1

.control
* Bus and the columns at every pair of 0.5, 1.5 and 2.5 V, and the worst for each column
set frequency = 1e6
set worst0 = -1
set worst1 = -1
set worst2 = -1
foreach bus_level 0.5 1.5 2.5
  foreach column_level 0.5 1.5 2.5
    alter vbus dc = $bus_level
    alter vhold0 dc = $column_level
    alter vhold1 dc = $column_level
    alter vhold2 dc = $column_level
    ac lin 1 $frequency $frequency
    let c0 = imag(i(vhold0) / v(bus)) / (2 * pi * $frequency) * 1e15
    let c1 = imag(i(vhold1) / v(bus)) / (2 * pi * $frequency) * 1e15
    let c2 = imag(i(vhold2) / v(bus)) / (2 * pi * $frequency) * 1e15
    echo "bus $bus_level V, columns $column_level V: $&c0 $&c1 $&c2 fF"
    if c0 > $worst0
      set worst0 = "$&c0"
    end
    if c1 > $worst1
      set worst1 = "$&c1"
    end
    if c2 > $worst2
      set worst2 = "$&c2"
    end
  end
end
let worst = max(max($worst0, $worst1), $worst2)
echo "coupling_out0_ff = $worst0"
echo "coupling_out1_ff = $worst1"
echo "coupling_out2_ff = $worst2"
echo "coupling_ff = $&worst"
.endc
.end
