coulee-column demux alone, each switch opening at 0.5, 1.5 and 2.5 V into its column

.include "$ROOT/benches/line_driver.spice"

* SUPPLY
Vvdd vdd 0 PWL(0 0 50n {vdd})

* WINDOWS, ONE 0.6 us SLOT A COLUMN
* ph_f is high from 0.1 to 0.5 us of every slot. The select lines take the slots in the order 0, 1, 2,
* each rising 50 ns into its slot and falling 50 ns before its end, while ph_f is low.
Von on 0 1
Vw_f w_f 0 PULSE(0 1 0.1u 2n 2n 0.398u 0.6u)
Vw_sel0 w_sel0 0 PULSE(0 1 0.05u 2n 2n 0.498u 1.8u)
Vw_sel1 w_sel1 0 PULSE(0 1 0.65u 2n 2n 0.498u 1.8u)
Vw_sel2 w_sel2 0 PULSE(0 1 1.25u 2n 2n 0.498u 1.8u)

* LINES
Xph_f ph_f vdd w_f on line_driver
Xsel0 sel0 vdd w_sel0 on line_driver
Xsel1 sel1 vdd w_sel1 on line_driver
Xsel2 sel2 vdd w_sel2 on line_driver

* BUS
* 0.5, 1.5 and 2.5 V for three slots each. In the channel SOUT drives bus, with 0.4 to 0.7 kOhm
* on resistance over 0.5 to 2.5 V at the three corners, so bus is fed through 1 kOhm here.
Vlevel level 0 PWL(0 0.5 1.8u 0.5 1.802u 1.5 3.6u 1.5 3.602u 2.5)
Rbus level bus 1k

* DEMUX AND COLUMNS
Xdemux vdd 0 bus out0 out1 out2 ph_f sel0 sel1 sel2 demux
Rline0 out0 column0 2k
Ccolumn0 column0 0 5p
Rline1 out1 column1 2k
Ccolumn1 column1 0 5p
Rline2 out2 column2 2k
Ccolumn2 column2 0 5p

.options method=gear reltol=1e-4 num_threads=1

.control
save v(column0) v(column1) v(column2) v(level) v(ph_f) v(sel0) v(sel1) v(sel2) v(vdd)
* Start from every node at zero, as at power-up
tran 1n 5.4u 0 4n uic
set wr_singlescale
set wr_vecnames
wrdata demux_opening.txt column0 column1 column2 level ph_f sel0 sel1 sel2 vdd
.endc
.end
