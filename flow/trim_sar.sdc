# CLOCK
# One period is the 4 us slot. clk rises at 0.1 us and falls at 0.3 us of the slot.
set clk_period 4000
create_clock -name clk -period $clk_period -waveform {0 200} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# INPUTS
# dec comes from the comparator's SR latch, which is set by the strobe from 3.93 to 3.97 us of the
# slot. It is required by 4.0 us, 0.1 us ahead of the next clk edge, and moves no earlier than 3.93 us.
set_input_delay -max 3900 -clock clk [get_ports dec]
set_input_delay -min 3830 -clock clk [get_ports dec]

# rst_n is asserted at any time and released 0.1 us after the clk edge of slot 1.
set_input_delay 100 -clock clk [get_ports rst_n]
set_input_transition 1.0 [get_ports {dec rst_n}]

# OUTPUTS
# trim and done may change only while ph_s is high, from 0.1 us before the clk edge to 0.38 us
# after it. The plate drivers in the core take 0.08 us of that, so the code is required 0.3 us after
# the edge, and a change is harmless as early as 0.1 us ahead of it (a positive min delay).
set_output_delay -max [expr {$clk_period - 300}] -clock clk [get_ports {trim[*] done}]
set_output_delay -min 100 -clock clk [get_ports {trim[*] done}]
set_load 0.02 [get_ports {trim[*] done}]
