Loop gain of the buffer core with the column load

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd ibias 2u

* PHASES AND TRIM, STATIC
Vph_s ph_s_src 0 {vdd}
Rph_s ph_s_src ph_s 1k
Vph_az ph_az_src 0 {vdd}
Rph_az ph_az_src ph_az 1k
Vph_f ph_f_src 0 0
Rph_f ph_f_src ph_f 1k
Vph_b ph_b_src 0 0
Rph_b ph_b_src ph_b 1k
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k
Vtrim4 trim4_src 0 {vddl}
Rtrim4 trim4_src trim4 1k
Vdone done_src 0 {vddl}
Rdone done_src done 1k
Ven en_src 0 0
Ren en_src en 1k

* INPUT AND COLUMN
Vin in_src 0 1.5
Rin in_src in 10k
Rline out far 2k
Cline far 0 5p
Rbleed out target 1e12

* DEVICE UNDER TEST
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias
Xcore vdd vddl 0 in out fb o az g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core

* TIAN PROBES
* Each probe is a 0 V source with a 0 A source into its loop side, so the loading at the break stays.
Vprobe_fb fb out dc 0 ac 0
Iprobe_fb 0 fb dc 0 ac 0
Vprobe_az az o dc 0 ac 0
Iprobe_az 0 az dc 0 ac 0

* DC SERVO ON G
* An integrator of out's error, added to g's sampled level, drives g through 1e12 H. The choke holds
* g exactly at DC, against the node shunts, and is open above 0.1 Hz, so the low-frequency gain is
* read at 10 Hz. Rservo opens the servo while g is sampled and for the sampling loop.
* Starting from the sampled level, a servo gain of 1 leaves out within a few millivolts, and the operating
* point converges at every corner. The drive is limited to 0.5 V either side of the start, because
* unlimited it can settle with g far above vdd and the sink fed through SAZ's PMOS.
Vtarget target 0 1.5
Gservo 0 servo out target 1u
Cservo servo 0 1
Rleak servo 0 1e6
Vgate_start gate_start 0 {vdd-0.6}
Bservo servo_buffer 0 V = v(gate_start) + 0.5 * tanh(2 * v(servo))
Lservo servo_buffer servo_choke 1e12
Rservo servo_choke g 1e15

* Every node gets 1 TOhm to ground, so floating nodes (the series midpoints of the trim DAC) have a
* DC level. At ff_hot the operating point does not converge with 10 TOhm, and 100 GOhm already
* takes 5 dB off the loop gain read at 10 Hz.
.options rshunt=1e12
* g and o start near their sampled level. Left to gmin and source stepping, the first operating
* point failed at tt after a change in the bias block that the loop bench does not even use.
.nodeset v(g)={vdd-0.6} v(o)={vdd-0.6}

.control
set units = degrees
op
let supply = v(vdd)
set vsup = "$&supply"
set pm_worst = 1000
set pm1_worst = 1000
set pms_worst = 1000
set gain_worst = 1000
set ugb_worst = 1e6
set dc_worst = 0

* FEEDBACK PHASES
foreach boost 1 0
  if $boost = 1
    alter vph_b dc = $vsup
  else
    alter vph_b dc = 0
  end
  foreach level 0.5 1.5 2.5
    alter vtarget dc = $level
    alter vin dc = $level
    alter rservo = 1e15
    alter vph_f dc = 0
    alter vph_s dc = $vsup
    alter vph_az dc = $vsup
    op
    let gate_sampled = v(g)
    alter vgate_start dc = gate_sampled
    alter rservo = 1
    alter vph_s dc = 0
    alter vph_az dc = 0
    alter vph_f dc = $vsup
    op
    let out_dc = v(out)
    let dc_error = abs(v(out) - $level) * 1000
    if $boost = 0
      if $level = 0.5
        echo "out_dc_v_0p5 = $&out_dc"
      end
      if $level = 1.5
        echo "out_dc_v_1p5 = $&out_dc"
      end
      if $level = 2.5
        echo "out_dc_v_2p5 = $&out_dc"
      end
    end
    if dc_error > $dc_worst
      set dc_worst = "$&dc_error"
    end

    alter vprobe_fb ac = 1
    alter iprobe_fb ac = 0
    ac dec 20 1 1g
    set first = $curplot
    let v_first = v(fb)
    let i_first = i(vprobe_fb)
    alter vprobe_fb ac = 0
    alter iprobe_fb ac = 1
    ac dec 20 1 1g
    let v_second = v(fb)
    let i_second = i(vprobe_fb)
    let v_one = {$first}.v_first
    let i_one = {$first}.i_first
    let loop = -1/(1 - 1/(2*(i_one*v_second - v_one*i_second) + v_one + i_second))
    let loop_db = db(loop)
    let loop_phase = cph(loop)
    meas ac ugb when loop_db=0 fall=1
    meas ac phase_ugb find loop_phase when loop_db=0 fall=1
    let pm = 180 + phase_ugb
    let gain = loop_db[20]
    let ugb_mhz = ugb / 1e6
    alter iprobe_fb ac = 0
    if $boost = 1
      if pm < $pm1_worst
        set pm1_worst = "$&pm"
      end
    else
      if pm < $pm_worst
        set pm_worst = "$&pm"
      end
      if ugb_mhz < $ugb_worst
        set ugb_worst = "$&ugb_mhz"
      end
      if gain < $gain_worst
        set gain_worst = "$&gain"
      end
    end
  end
end

* SAMPLING LOOP
alter vph_f dc = 0
alter vph_s dc = $vsup
alter vph_az dc = $vsup
alter rservo = 1e15
foreach boost 1 0
  if $boost = 1
    alter vph_b dc = $vsup
  else
    alter vph_b dc = 0
  end
  foreach level 0.5 1.5 2.5
    alter vin dc = $level
    alter vtarget dc = $level
    alter vprobe_az ac = 1
    alter iprobe_az ac = 0
    ac dec 20 1 1g
    set first = $curplot
    let v_first = v(az)
    let i_first = i(vprobe_az)
    alter vprobe_az ac = 0
    alter iprobe_az ac = 1
    ac dec 20 1 1g
    let v_second = v(az)
    let i_second = i(vprobe_az)
    let v_one = {$first}.v_first
    let i_one = {$first}.i_first
    let loop = -1/(1 - 1/(2*(i_one*v_second - v_one*i_second) + v_one + i_second))
    let loop_db = db(loop)
    let loop_phase = cph(loop)
    meas ac ugb when loop_db=0 fall=1
    meas ac phase_ugb find loop_phase when loop_db=0 fall=1
    let pm = 180 + phase_ugb
    alter iprobe_az ac = 0
    if pm < $pms_worst
      set pms_worst = "$&pm"
    end
  end
end

echo "pm_deg = $pm_worst"
echo "ugb_mhz = $ugb_worst"
echo "gain_db = $gain_worst"
echo "out_dc_error_mv = $dc_worst"
echo "pm1_deg = $pm1_worst"
echo "pm_s_deg = $pms_worst"
.endc
.end
