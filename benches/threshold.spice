coulee-column comparator threshold after a cold start and after a decision of each sign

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
Xbias vdd vss ibias en vbn vbnb vcn vcp vbp bias
Xcmp vdd vddl vss in out cmp_az cmp_sel cmp_clk en vbp dec comparator

* The input gates of the preamp have no DC path, and 1 TOhm to ground lets the operating point converge.
.options method=gear reltol=1e-4 num_threads=1 rshunt=1e12

.control
save v(dec) v(out) v(in) v(vddl)

* approach 1: cold start, 2: after "above", 3: after "below"
foreach approach 1 2 3
  set failed = 0
  if $approach = 1
    alterparam cold = 1
    alterparam first = 0.5
    set first_above = 1
  end
  if $approach = 2
    alterparam cold = 0
    alterparam first = 0.5
    set first_above = 1
  end
  if $approach = 3
    alterparam cold = 0
    alterparam first = -0.5
    set first_above = 0
  end

  * BISECTION ON THE LEVEL
  * Four halvings of -0.5 to +0.5 mV. A threshold beyond either end stays within 62 uV of that end,
  * fails its row and is reported as lying at or beyond it.
  set low = -0.5e-3
  set high = 0.5e-3
  set held_low = -0.5
  set held_high = 0.5
  set trial = 0
  while $trial < 4
    let middle = ($low + $high) / 2
    set level = "$&middle"
    alterparam second = $level
    reset
    if $approach = 1
      tran 2n 7.99u 0 20n uic
    else
      tran 2n 7.99u 0 20n
    end

    * dec after each strobe, out - in before auto-zero ends in the second slot
    let last = length(time) - 1
    let above = v(dec)[last] gt (v(vddl)[last] / 2)
    let after_first = (time gt 3.975e-6) * (time lt 3.995e-6)
    let dec_first = mean(after_first * v(dec)) / mean(after_first)
    let first_decision = dec_first gt (v(vddl)[last] / 2)
    if first_decision ne $first_above
      echo "approach $approach: the first slot did not decide as set"
      set failed = 1
    end
    let window = (time gt 7.30e-6) * (time lt 7.44e-6)
    let held = mean(window * (v(out) - v(in))) / mean(window) * 1000
    echo "approach $approach level $level held $&held above $&above"
    if above
      set high = $level
      set held_high = "$&held"
    else
      set low = $level
      set held_low = "$&held"
    end
    destroy all
    let next = $trial + 1
    set trial = "$&next"
  end

  let threshold = ($held_low + $held_high) / 2
  if abs(threshold) > 0.44
    echo "threshold of approach $approach lies at or beyond the end of the search, $&threshold mV"
  end
  if $failed = 0
    if $approach = 1
      echo "threshold_cold_mv = $&threshold"
    end
    if $approach = 2
      echo "threshold_above_mv = $&threshold"
    end
    if $approach = 3
      echo "threshold_below_mv = $&threshold"
    end
  end
end
.endc
.end
