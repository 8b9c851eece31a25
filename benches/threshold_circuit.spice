.include "$ROOT/cells/comparator.spice"
.include "$ROOT/benches/comparator_phases.spice"

* LEVELS
* out - in in the first and second slot. The first slot is an overload of either sign, as slot 1 of
* the channel is after a cold start (the column about 0.49 V above in at tt). With cold = 1 the
* supplies ramp from 0; with cold = 0 the run starts from the operating point.
.param cold = 1
.param first = 0.5
.param second = 0

* SUPPLIES AND REFERENCE
Vvdd vdd 0 PWL(0 {vdd * (1 - cold)} 50n {vdd})
Vvddl vddl 0 PWL(0 {vddl * (1 - cold)} 50n {vddl})
Vvss vss 0 0
Iibias vdd ibias PWL(0 {2u * (1 - cold)} 50n 2u)

* INPUT AND COLUMN
* The buffer's closed loop is stood in for by 50 kOhm from the level source. The column still holds
* its level while the comparator decides (5 pF, 0.25 us), and the step between slots settles in time.
Vin in_source 0 1.5
Rin in_source in 10k
Vhold hold_source 0 PWL(0 {1.5 + first} 4u {1.5 + first} 4.002u {1.5 + second})
Rhold hold_source out 50k
Rline out column 2k
Ccolumn column 0 5p

* COMPARATOR AND BIAS
Vdone done_source 0 0
Rdone done_source done 1k
Xinv_en en done vddl vss sg13g2_inv_1
Xbias vdd vss ibias en vbn vbnb vcn vcp vbp vcn2 bias
Xcmp vdd vddl vss in out cmp_az cmp_sel cmp_clk en vbp dec comparator

* The input gates of the preamp have no DC path, and 1 TOhm to ground lets the operating point converge.
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12
