.subckt calibration_logic vddl vss clk rst_n dec done en trim0 trim1 trim2 trim3 trim4
* TRIM_SAR IN VERILATOR
Asample [rst_n clk dec] [rst_n_d clk_d dec_d] to_logic
Asearch [rst_n_d clk_d dec_d] [done_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_sar
Adrive [done_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done_l trim4_l trim3_l trim2_l trim1_l trim0_l]
+ from_logic

.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
.model trim_sar d_cosim simulation="$ROOT/build/trim_sar.so" delay=200p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
* The bridges only set logic levels, so every line into the channel comes from a kit cell.
Xbuf_done done done_l vddl vss sg13g2_buf_1
Xbuf_trim4 trim4 trim4_l vddl vss sg13g2_buf_1
Xbuf_trim3 trim3 trim3_l vddl vss sg13g2_buf_1
Xbuf_trim2 trim2 trim2_l vddl vss sg13g2_buf_1
Xbuf_trim1 trim1 trim1_l vddl vss sg13g2_buf_1
Xbuf_trim0 trim0 trim0_l vddl vss sg13g2_buf_1
Xinv_en en done vddl vss sg13g2_inv_1
.ends calibration_logic
