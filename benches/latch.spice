coulee-column latch decision time with 1 mV between outp and outn, both signs

* SUPPLY
Vvddl vddl 0 {vddl}

* STROBES, 1 kOhm SOURCE WITH 2 ns EDGES
* Three strobes as wide as the slot's, 400 ns apart, by which time lo1 and lo2 are precharged and x1
* and x2 stand within 0.1 V of their level at the end of a slot. The first sets dec low, so that the
* second and third must each turn it over.
Vclk clk_source 0 PULSE(0 {vddl} 360n 2n 2n 38n 400n)
Rclk clk_source cmp_clk 1k

* INPUTS
* Each side is fed by a copy of the preamp's load on that side at half its tail current: the diode and
* the cross device as one device. It sits at the preamp's output common mode at every corner and has
* its common-mode output resistance, about 31 kOhm.
Iload_p 0 load_p 4u
XMload_p load_p load_p 0 0 sg13_hv_nmos w=7.68u l=4u
Iload_n 0 load_n 4u
XMload_n load_n load_n 0 0 sg13_hv_nmos w=7.68u l=4u

* outp - outn is -1 mV, then +1 mV from 560 ns, then -1 mV from 960 ns
Vhalf_p outp load_p PWL(0 -0.5m 560n -0.5m 562n 0.5m 960n 0.5m 962n -0.5m)
Vhalf_n outn load_n PWL(0 0.5m 560n 0.5m 562n -0.5m 960n -0.5m 962n 0.5m)

* LATCH AND LOGIC INPUT
Xlat vddl 0 outp outn cmp_clk dec cmp_latch
Xlogic dec_b dec vddl 0 sg13g2_inv_1

.options method=gear reltol=1e-4 num_threads=1

.control
save v(cmp_clk) v(dec) v(vddl)
* With steps of 1 ns the race at 1 mV went the wrong way, so the step is held at 50 ps throughout.
tran 10p 1.3u 0 50p
let half = v(vddl)[0] / 2

* strobe rises
meas tran strobe_up when v(cmp_clk)=half rise=2
meas tran strobe_down when v(cmp_clk)=half rise=3

* dec must turn over within each strobe and hold until the next
meas tran dec_up when v(dec)=half rise=1 from=760n to=800n
meas tran dec_down when v(dec)=half fall=1 from=1160n to=1200n
meas tran held_up find v(dec) at=1150n
meas tran held_down find v(dec) at=1.29u
meas tran before_up find v(dec) at=750n

if before_up > half
  echo "the first strobe did not set dec low"
else
  if held_up < half
    echo "+1 mV did not leave dec high until the next strobe"
  else
    if held_down > half
      echo "-1 mV did not leave dec low"
    else
      let up_ns = (dec_up - strobe_up) * 1e9
      let down_ns = (dec_down - strobe_down) * 1e9
      let worst = up_ns
      if down_ns > up_ns
        let worst = down_ns
      end
      echo "decide_up_ns = $&up_ns"
      echo "decide_down_ns = $&down_ns"
      echo "decision_ns = $&worst"
    end
  end
end
.endc
.end
