# ROUTED DESIGN AT ONE CORNER
read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_RESULTS)/6_final.v
link_design trim_sar
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
