.subckt demux vdd vss bus out0 out1 out2 ph_f sel0 sel1 sel2
* SD0
XSD0_n bus on0 out0 vss sg13_hv_nmos w=2u l=0.45u          $ under SAZ's size, the held column sees little of bus
XSD0_p bus on0_b out0 vdd sg13_hv_pmos w=4u l=0.4u         $ carries near 2.5 V, a few kOhm at mid-range
XSD0_dummy_n out0 on0_b out0 vss sg13_hv_nmos w=1u l=0.45u $ half size, takes back the column's half
XSD0_dummy_p out0 on0 out0 vdd sg13_hv_pmos w=2u l=0.4u

* SD1
XSD1_n bus on1 out1 vss sg13_hv_nmos w=2u l=0.45u
XSD1_p bus on1_b out1 vdd sg13_hv_pmos w=4u l=0.4u
XSD1_dummy_n out1 on1_b out1 vss sg13_hv_nmos w=1u l=0.45u
XSD1_dummy_p out1 on1 out1 vdd sg13_hv_pmos w=2u l=0.4u

* SD2
XSD2_n bus on2 out2 vss sg13_hv_nmos w=2u l=0.45u
XSD2_p bus on2_b out2 vdd sg13_hv_pmos w=4u l=0.4u
XSD2_dummy_n out2 on2_b out2 vss sg13_hv_nmos w=1u l=0.45u
XSD2_dummy_p out2 on2 out2 vdd sg13_hv_pmos w=2u l=0.4u

* GATING
* A switch closes only while its select line and ph_f are both high, so a select line that changes
* inside ph_f can never join two columns through bus.
XG0_pa on0_b sel0 vdd vdd sg13_hv_pmos w=1u l=0.4u          $ NAND, small, it drives one inverter
XG0_pb on0_b ph_f vdd vdd sg13_hv_pmos w=1u l=0.4u
XG0_na on0_b sel0 nand0 vss sg13_hv_nmos w=1u l=0.45u
XG0_nb nand0 ph_f vss vss sg13_hv_nmos w=1u l=0.45u
XG0_ip on0 on0_b vdd vdd sg13_hv_pmos w=4u l=0.4u          $ as the core's phase inverters
XG0_in on0 on0_b vss vss sg13_hv_nmos w=2u l=0.45u

XG1_pa on1_b sel1 vdd vdd sg13_hv_pmos w=1u l=0.4u
XG1_pb on1_b ph_f vdd vdd sg13_hv_pmos w=1u l=0.4u
XG1_na on1_b sel1 nand1 vss sg13_hv_nmos w=1u l=0.45u
XG1_nb nand1 ph_f vss vss sg13_hv_nmos w=1u l=0.45u
XG1_ip on1 on1_b vdd vdd sg13_hv_pmos w=4u l=0.4u
XG1_in on1 on1_b vss vss sg13_hv_nmos w=2u l=0.45u

XG2_pa on2_b sel2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XG2_pb on2_b ph_f vdd vdd sg13_hv_pmos w=1u l=0.4u
XG2_na on2_b sel2 nand2 vss sg13_hv_nmos w=1u l=0.45u
XG2_nb nand2 ph_f vss vss sg13_hv_nmos w=1u l=0.45u
XG2_ip on2 on2_b vdd vdd sg13_hv_pmos w=4u l=0.4u
XG2_in on2 on2_b vss vss sg13_hv_nmos w=2u l=0.45u
.ends demux
