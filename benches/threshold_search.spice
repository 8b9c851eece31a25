* THRESHOLD SEARCH
* Each approach bisects the level of the second slot over -1.5 to +1.5 mV in seven halvings (23 uV).
* The threshold is the mean of the held levels of the last trials on either side of it. A search
* with no trial on one side ended at its limit, so the approach prints no threshold.
.control
save v(dec) v(out) v(in) v(vddl) v(xcmp.outp) v(xcmp.outn)
set cmp_peak = 0
set peak_found = 0

foreach approach $approaches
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

  set low = -1.5e-3
  set high = 1.5e-3
  set found_low = 0
  set found_high = 0
  set trial = 0
  while $trial < 7
    let middle = ($low + $high) / 2
    set level = "$&middle"
    alterparam second = $level
    reset
    if $approach = 1
      tran 2n 7.99u 0 20n uic
    else
      tran 2n 7.99u 0 20n
    end

    * dec after each strobe, and out - in just before the second strobe
    * out - in is read while plate A sits on out, not during auto-zero. There the input capacitors
    * still draw current through the source resistance as their gates settle, which moves in by
    * up to 0.25 mV at ss_cold after a warm start, while the comparator itself sees the settled levels.
    let last = length(time) - 1
    let above = v(dec)[last] gt (v(vddl)[last] / 2)
    let after_first = (time gt 3.975e-6) * (time lt 3.995e-6)
    let dec_first = mean(after_first * v(dec)) / mean(after_first)
    let first_decision = dec_first gt (v(vddl)[last] / 2)
    if first_decision ne $first_above
      echo "approach $approach: the first slot did not decide as set"
      set failed = 1
    end
    * highest preamp output at the latch gates, power-up and overloads included
    let trial_peak = vecmax(v(xcmp.outp))
    let trial_peak_n = vecmax(v(xcmp.outn))
    if trial_peak_n > trial_peak
      let trial_peak = trial_peak_n
    end
    if trial_peak > $cmp_peak
      set cmp_peak = "$&trial_peak"
      set peak_found = 1
    end

    let window = (time gt 7.88e-6) * (time lt 7.925e-6)
    let held = mean(window * (v(out) - v(in))) / mean(window) * 1000
    echo "approach $approach level $level held $&held above $&above"
    if above
      set high = $level
      set held_high = "$&held"
      set found_high = 1
    else
      set low = $level
      set held_low = "$&held"
      set found_low = 1
    end
    destroy all
    let next = $trial + 1
    set trial = "$&next"
  end

  if $found_low = 0
    echo "approach $approach: the threshold lies at or below the lower end of the search"
    set failed = 1
  end
  if $found_high = 0
    echo "approach $approach: the threshold lies at or above the upper end of the search"
    set failed = 1
  end
  if $failed = 0
    let threshold = ($held_low + $held_high) / 2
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
if $peak_found = 1
  echo "cmp_peak_v = $cmp_peak"
end
.endc
