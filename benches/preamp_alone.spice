coulee-column preamp alone, a 1 mV step of out in the comparing state

.include "$ROOT/cells/bias.spice"
.include "$ROOT/cells/cmp_latch.spice"

* The step is taken from a run with it less a run without it, so that what the plate switches
* leave settling on the outputs cancels.
.param step = 1m

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Ibias vdd ibias dc 2u
Ven en_source 0 {vddl}
Ren en_source en 1k
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias

* INPUTS
* out steps at 3.75 us, when the column is released, through the column's line
Vin in_source 0 1.5
Rin in_source in 10k
Vout out_source 0 PWL(0 1.5 3.75u 1.5 3.752u {1.5 + step})
Rline out_source out 2k
Cline out 0 5p

* PHASES
* Auto-zero from the operating point to 3.45 us, plate A on out from 3.47 us. The comparing state
* lasts to the end so that the step settles, and the latch is left unstrobed as the outputs' load.
Vaz az_source 0 PWL(0 {vdd} 3.45u {vdd} 3.452u 0)
Raz az_source cmp_az 1k
Vsel sel_source 0 PWL(0 0 3.47u 0 3.472u {vdd})
Rsel sel_source cmp_sel 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* PREAMP AND LATCH
Xpre vdd 0 in out cmp_az cmp_sel en vbp outp outn outp outn cmp_preamp
Xlat vddl 0 outp outn cmp_clk dec cmp_latch

.control
save v(outp) v(outn) v(out) v(in)
tran 1n 5u
meas tran outp_strobe find v(outp) at=3.93u
meas tran outn_strobe find v(outn) at=3.93u
meas tran outp_final find v(outp) at=4.95u
meas tran outn_final find v(outn) at=4.95u
meas tran out_final find v(out) at=4.95u
meas tran in_final find v(in) at=4.95u

alterparam step = 0
reset
tran 1n 5u
meas tran outp_strobe find v(outp) at=3.93u
meas tran outn_strobe find v(outn) at=3.93u
meas tran outp_final find v(outp) at=4.95u
meas tran outn_final find v(outn) at=4.95u
meas tran out_final find v(out) at=4.95u
meas tran in_final find v(in) at=4.95u

* tran1 holds the step, tran2 the run without it
let settled = (tran1.outp_final - tran1.outn_final) - (outp_final - outn_final)
let reached = (tran1.outp_strobe - tran1.outn_strobe) - (outp_strobe - outn_strobe)
let gain_vv = settled / ((tran1.out_final - tran1.in_final) - (out_final - in_final))
let strobe_share_pct = 100 * reached / settled
echo "gain_vv = $&gain_vv"
echo "strobe_share_pct = $&strobe_share_pct"
.endc
.end
