* LINE DRIVER
* Phase lines follow vdd, as they would from the chip's timing generator, so that a supply step also
* reaches the switch gates.
.subckt phase_line line supply window
Bdrive drive 0 V = v(supply) * v(window)
Rsource drive line 1k
.ends phase_line

* BUFFER WINDOWS, ONE SLOT PERIOD
Vw_s w_s 0 PULSE(0 1 0 2n 2n 0.478u 4u)
Vw_az w_az 0 PULSE(0 1 0 2n 2n 0.448u 4u)
Vw_b w_b 0 PWL(0 0 2n 1 0.12u 1 0.122u 0 0.5u 0 0.502u 1 1u 1 1.002u 0 4u 0) r=0
Vw_f w_f 0 PULSE(0 1 0.5u 2n 2n 3.248u 4u)

* BUFFER LINES
Xph_s ph_s vdd w_s phase_line
Xph_az ph_az vdd w_az phase_line
Xph_b ph_b vdd w_b phase_line
Xph_f ph_f vdd w_f phase_line

* TRIM HELD AT ITS START CODE, HALF STEP OFF
Rtrim4 vddl trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
Rdone vddl done 1k
Ren 0 en 1k

* CORE AND BIAS
Iibias vdd ibias PWL(0 0 50n 2u)
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias
Xcore vdd vddl 0 in out out o o g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core
