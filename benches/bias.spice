coulee-column bias alone, power-up and en toggled, every line into the load that the core and preamp present

* SUPPLIES AND REFERENCE
Vvdd vdd 0 PWL(0 0 50n {vdd})
Vvddl vddl 0 PWL(0 0 50n {vddl})
Iibias vdd ibias PWL(0 0 50n 2u)

* ENABLE, 1 kOhm SOURCE WITH 2 ns EDGES
* en follows vddl up, falls at 6 us and rises again at 12 us.
Ven en_source 0 PWL(0 0 50n {vddl} 6u {vddl} 6.002u 0 12u 0 12.002u {vddl})
Ren en_source en 1k

* BIAS
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias

* CORE OUTPUT STAGE IN ITS SAMPLING PHASE
* SAZ ties g to o, so MD and MC source what MN sinks through MNC and MNC2. x then sits one MC
* source drop below vdd, y one MNC source drop above vss and z one MNC2 source drop below vcn2.
XMD x o vdd vdd sg13_hv_pmos w=120u l=0.5u ng=8
XMC o vcp x vdd sg13_hv_pmos w=240u l=1u ng=8
XMNC2 o vcn2 z 0 sg13_hv_nmos w=60u l=1u ng=4
XMNC z vcn y 0 sg13_hv_nmos w=60u l=1u ng=4
XMN0 y vbn mn_source 0 sg13_hv_nmos w=12u l=1u
XMN1 y vbn mn_source 0 sg13_hv_nmos w=12u l=1u
XMN2 y vbn mn_source 0 sg13_hv_nmos w=12u l=1u
XMN3 y vbn mn_source 0 sg13_hv_nmos w=12u l=1u
XMN4 y vbn mn_source 0 sg13_hv_nmos w=12u l=1u
Vmn mn_source 0 0
* boost units between boosts, with their drains low
XMNB 0 vbnb 0 0 sg13_hv_nmos w=12u l=1u m=25

* PREAMP TAIL, PAIR AND LOADS IN AUTO-ZERO
Vtail vdd tail_top 0
XMt0 tail vbp tail_top vdd sg13_hv_pmos w=2u l=2u
XMt1 tail vbp tail_top vdd sg13_hv_pmos w=2u l=2u
XMt2 tail vbp tail_top vdd sg13_hv_pmos w=2u l=2u
XMt3 tail vbp tail_top vdd sg13_hv_pmos w=2u l=2u
XCbp vdd vbp cap_cmim w=10u l=10u
XM1 outn outn tail tail sg13_hv_pmos w=16u l=0.5u
XM2 outp outp tail tail sg13_hv_pmos w=16u l=0.5u
XMd1 outn outn 0 0 sg13_hv_nmos w=4u l=4u
XMd2 outp outp 0 0 sg13_hv_nmos w=4u l=4u
XMx1 outn outp 0 0 sg13_hv_nmos w=3.68u l=4u
XMx2 outp outn 0 0 sg13_hv_nmos w=3.68u l=4u

.options method=gear reltol=1e-4 num_threads=1

.control
save v(vdd) v(en) v(vbn) v(vbnb) v(vcn) v(vcp) v(vbp) v(vcn2) v(x) v(y) v(z) v(o) i(Vmn) i(Vtail)
* Start from every node at zero, as at power-up
tran 5n 20u 0 20n uic

let mn_unit = i(Vmn) / 5
let tail = i(Vtail)
let x_drop = v(vdd) - v(x)

* SETTLED LINES, en HIGH, LOW AND HIGH AGAIN
meas tran mn_unit_settled avg mn_unit from=5u to=6u
meas tran tail_settled avg tail from=5u to=6u
meas tran x_drop_settled avg x_drop from=5u to=6u
meas tran y_settled avg v(y) from=5u to=6u
meas tran z_settled avg v(z) from=5u to=6u
meas tran tail_low avg tail from=11u to=12u
meas tran tail_again avg tail from=19u to=20u

* START-UP AND RE-ENABLE
* The last moment before en falls at which a line is still away from its settled value: a unit
* current out by 2%, or a level out by 10 mV. The same for the tail after en rises again, against
* its value before en fell. A line still away where its settled value is taken gives no figure.
let away = (abs(mn_unit - mn_unit_settled) gt 0.02 * mn_unit_settled)
let away = away or (abs(tail - tail_settled) gt 0.02 * tail_settled)
let away = away or (abs(x_drop - x_drop_settled) gt 0.01)
let away = away or (abs(v(y) - y_settled) gt 0.01)
let away = away or (abs(v(z) - z_settled) gt 0.01)
let startup = vecmax(time * away * (time lt 6u))
let tail_away = abs(tail - tail_settled) gt 0.02 * tail_settled
let enable = vecmax((time - 12u) * tail_away * (time gt 12u))

* KICKS ON THE CASCODE LEVELS
* en falls while the core samples g in the first slot after calibration, so x and y must hold.
meas tran x_kick_max max x_drop from=6u to=8u
meas tran x_kick_min min x_drop from=6u to=8u
meas tran y_kick_max max v(y) from=6u to=8u
meas tran y_kick_min min v(y) from=6u to=8u
let x_kick = max(abs(x_kick_max - x_drop_settled), abs(x_kick_min - x_drop_settled))
let y_kick = max(abs(y_kick_max - y_settled), abs(y_kick_min - y_settled))

let mn_unit_ua = mn_unit_settled * 1e6
let tail_ua = tail_settled * 1e6
let tail_off_na = abs(tail_low) * 1e9
let tail_again_ua = tail_again * 1e6
let startup_us = startup * 1e6
let enable_us = enable * 1e6
echo "mn_unit_ua = $&mn_unit_ua"
echo "tail_ua = $&tail_ua"
echo "tail_off_na = $&tail_off_na"
echo "tail_again_ua = $&tail_again_ua"
echo "x_drop_v = $&x_drop_settled"
echo "y_v = $&y_settled"
echo "z_v = $&z_settled"
let x_kick_mv = x_kick * 1000
let y_kick_mv = y_kick * 1000
echo "x_kick_mv = $&x_kick_mv"
echo "y_kick_mv = $&y_kick_mv"
if startup lt 5e-6
  echo "startup_us = $&startup_us"
end
if enable lt 6e-6
  echo "enable_us = $&enable_us"
end
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vdd) v(en) v(vbn) v(vbnb) v(vcn) v(vcp) v(vbp) v(vcn2) v(x) v(y) v(z) v(o) mn_unit tail
.endc
.end
