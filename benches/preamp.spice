* comparator preamplifier, stability of the auto-zero loop

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Ibias vdd ibias dc 2u
Ven en_source 0 {vddl}
Ren en_source en 1k
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias

* INPUTS
Vin in_source 0 1.5
Rin in_source in 10k
Vout out_source 0 1.5
Rline out_source out 2k
Cline out 0 5p

* PHASES, AUTO-ZERO HELD
Vaz az_source 0 {vdd}
Raz az_source cmp_az 1k
Vsel sel_source 0 0
Rsel sel_source cmp_sel 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* PREAMP WITH LATCH LOAD
Xpre vdd 0 in out cmp_az cmp_sel en vbp outp outn azp azn cmp_preamp
Xlat vddl 0 outp outn cmp_clk dec cmp_latch

* LOOP PROBES
* Both loops are broken at once, by a series voltage and a shunt current on each side. Equal signs
* excite the common mode and opposite signs the differential mode (Middlebrook's double injection).
Vprobe_p azp outp dc 0 ac 0
Vprobe_n azn outn dc 0 ac 0
Iprobe_p 0 azp dc 0 ac 0
Iprobe_n 0 azn dc 0 ac 0

.control
save v(outp) v(azp) i(Vprobe_p)
let pi = 3.14159265358979

* differential, voltage then current
alter @Vprobe_p[acmag] = 1
alter @Vprobe_n[acmag] = 1
alter @Vprobe_n[acphase] = 180
ac dec 20 1k 10g
let tv = -v(outp)/v(azp)
alter @Vprobe_p[acmag] = 0
alter @Vprobe_n[acmag] = 0
alter @Iprobe_p[acmag] = 1
alter @Iprobe_n[acmag] = 1
alter @Iprobe_n[acphase] = 180
ac dec 20 1k 10g
let ti = i(Vprobe_p)/(1 - i(Vprobe_p))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t)*180/pi
let gain_diff_db = t_db[0]
if t_db[0] > 0
  let k = 1
  let last = length(t_db) - 1
  while t_db[k] > 0 & k < last
    let k = k + 1
  end
  let share = t_db[k-1]/(t_db[k-1] - t_db[k])
  let pm_diff_deg = 180 + t_deg[k-1] + share*(t_deg[k] - t_deg[k-1])
else
  let pm_diff_deg = 180
end

* common mode, voltage then current
alter @Iprobe_p[acmag] = 0
alter @Iprobe_n[acmag] = 0
alter @Vprobe_p[acmag] = 1
alter @Vprobe_n[acmag] = 1
alter @Vprobe_n[acphase] = 0
ac dec 20 1k 10g
let tv = -v(outp)/v(azp)
alter @Vprobe_p[acmag] = 0
alter @Vprobe_n[acmag] = 0
alter @Iprobe_p[acmag] = 1
alter @Iprobe_n[acmag] = 1
alter @Iprobe_n[acphase] = 0
ac dec 20 1k 10g
let ti = i(Vprobe_p)/(1 - i(Vprobe_p))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t)*180/pi
let gain_cm_db = t_db[0]
if t_db[0] > 0
  let k = 1
  let last = length(t_db) - 1
  while t_db[k] > 0 & k < last
    let k = k + 1
  end
  let share = t_db[k-1]/(t_db[k-1] - t_db[k])
  let pm_cm_deg = 180 + t_deg[k-1] + share*(t_deg[k] - t_deg[k-1])
else
  let pm_cm_deg = 180
end

let pm_deg = ac2.pm_diff_deg
if pm_cm_deg < pm_deg
  let pm_deg = pm_cm_deg
end
echo "pm_deg = $&pm_deg"
echo "pm_diff_deg = $&ac2.pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "gain_diff_db = $&ac2.gain_diff_db"
echo "gain_cm_db = $&gain_cm_db"
.endc
.end
