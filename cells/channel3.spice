.include "$ROOT/cells/comparator.spice"

.subckt channel3 vdd vddl vss in out0 out1 out2 ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk en
+ sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 done dec
* BUFFER
* The loop closes on bus, ahead of the demultiplexer.
Xcore vdd vddl vss in bus bus o o g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core

* DEMULTIPLEXER
Xdemux vdd vss bus out0 out1 out2 ph_f sel0 sel1 sel2 demux

* COMPARATOR
* The comparator reads column 0 behind SD0, so SD0's charge at the calibration level is trimmed.
Xcmp vdd vddl vss in out0 cmp_az cmp_sel cmp_clk en vbp dec comparator

* BIAS
Xbias vdd vss ibias en vbn vbnb vcn vcp vbp vcn2 bias
.ends channel3
