.include "$ROOT/cells/comparator.spice"

.subckt channel vdd vddl vss in out ibias ph_s ph_az ph_f ph_b cmp_az cmp_sel cmp_clk en
+ trim0 trim1 trim2 trim3 trim4 done dec
* BUFFER
Xcore vdd vddl vss in out out o o g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core

* COMPARATOR
Xcmp vdd vddl vss in out cmp_az cmp_sel cmp_clk en vbp dec comparator

* BIAS
Xbias vdd vss ibias en vbn vbnb vcn vcp vbp vcn2 bias
.ends channel
