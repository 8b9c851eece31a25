.include "$ROOT/benches/line_driver.spice"

* COMPARATOR WINDOWS, ONE SLOT PERIOD
* The comparator runs in the calibration window only, slots 1 to 8 after reset.
Vcalibration calibration 0 PWL(0 1 32u 1 32.002u 0)
Vw_cmp_az w_cmp_az 0 PULSE(0 1 2u 2n 2n 1.448u 4u)
Vw_cmp_sel w_cmp_sel 0 PULSE(0 1 3.47u 2n 2n 0.508u 4u)
Vw_cmp_clk w_cmp_clk 0 PULSE(0 1 3.93u 2n 2n 0.038u 4u)

* COMPARATOR LINES
Xcmp_az cmp_az vdd w_cmp_az calibration line_driver
Xcmp_sel cmp_sel vdd w_cmp_sel calibration line_driver
Xcmp_clk cmp_clk vddl w_cmp_clk calibration line_driver
