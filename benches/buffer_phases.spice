.include "$ROOT/benches/comparator_phases.spice"

* SUPPLIES AND REFERENCE
Vvdd vdd 0 PWL(0 0 50n {vdd})
Vvddl vddl 0 PWL(0 0 50n {vddl})
Vvss vss 0 0
Iibias vdd ibias PWL(0 0 50n 2u)

* BUFFER AND LOGIC WINDOWS, ONE SLOT PERIOD
Von on 0 1
Vw_s w_s 0 PULSE(0 1 0 2n 2n 0.478u 4u)
Vw_az w_az 0 PULSE(0 1 0 2n 2n 0.448u 4u)
Vw_b w_b 0 PWL(0 0 2n 1 0.12u 1 0.122u 0 0.5u 0 0.502u 1 1u 1 1.002u 0 4u 0) r=0
Vw_f w_f 0 PULSE(0 1 0.5u 2n 2n 3.248u 4u)
Vw_clk w_clk 0 PULSE(0 1 0.1u 2n 2n 0.198u 4u)
Vw_rst w_rst 0 PWL(0 0 0.2u 0 0.202u 1)

* BUFFER AND LOGIC LINES
Xph_s ph_s vdd w_s on line_driver
Xph_az ph_az vdd w_az on line_driver
Xph_b ph_b vdd w_b on line_driver
Xph_f ph_f vdd w_f on line_driver
Xclk clk vddl w_clk on line_driver
Xrst_n rst_n vddl w_rst on line_driver
