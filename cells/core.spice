.subckt core vdd vddl vss in out fb o az g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2

* OUTPUT STAGE
* In auto-zero o sits near g, 0.6 V below vdd. MNC2 takes that drain voltage off MNC, whose impact
* ionisation and drain-induced current at a 2.8 V drain made the sampled current follow vdd.
XMD x g vdd vdd sg13_hv_pmos w=120u l=0.5u ng=8         $ gm/Id near 20 at 10 uA
XMC o vcp x vdd sg13_hv_pmos w=240u l=1u ng=8           $ MD's density at twice the length, for output resistance
XMNC2 o vcn2 z vss sg13_hv_nmos w=60u l=1u ng=4         $ MNC's size, holds z near vcn2 - Vgs
XMNC z vcn y vss sg13_hv_nmos w=60u l=1u ng=4           $ gm/Id near 20 at 10 uA, long for gain
XMN y vbn vss vss sg13_hv_nmos w=12u l=1u m=5           $ five bias units, 10 uA
XMNB boost vbnb vss vss sg13_hv_nmos w=12u l=1u m=25    $ 50 uA, g back from a full-scale rise within 0.12 us
XSB y ph_b boost vss sg13_hv_nmos w=8u l=0.45u          $ drain switch, so the MNB gate never kicks vbnb

* PHASE INVERTERS
Xph_s_inv_p ph_s_n ph_s vdd vdd sg13_hv_pmos w=4u l=0.4u      $ switch gate loads stay under 100 fF
Xph_s_inv_n ph_s_n ph_s vss vss sg13_hv_nmos w=2u l=0.45u
Xph_az_inv_p ph_az_n ph_az vdd vdd sg13_hv_pmos w=4u l=0.4u
Xph_az_inv_n ph_az_n ph_az vss vss sg13_hv_nmos w=2u l=0.45u
Xph_f_inv_p ph_f_n ph_f vdd vdd sg13_hv_pmos w=4u l=0.4u
Xph_f_inv_n ph_f_n ph_f vss vss sg13_hv_nmos w=2u l=0.45u

* SFB opens about 1 ns after SOUT, through two slow inverters, so its injection on s moves g
* only after the column is already held.
Xlate_p ph_f_late ph_f_n vdd vdd sg13_hv_pmos w=1u l=0.8u          $ long and narrow for delay
Xlate_n ph_f_late ph_f_n vss vss sg13_hv_nmos w=0.5u l=0.9u
Xlate_inv_p ph_f_late_n ph_f_late vdd vdd sg13_hv_pmos w=1u l=0.8u
Xlate_inv_n ph_f_late_n ph_f_late vss vss sg13_hv_nmos w=0.5u l=0.9u

* SIN
Xsin_n in ph_s s vss sg13_hv_nmos w=10u l=0.45u   $ 160 to 350 Ohm over 0.5 to 2.5 V, small against 10 kOhm
Xsin_p in ph_s_n s vdd sg13_hv_pmos w=20u l=0.4u
Xsin_dummy_na in ph_s_n in vss sg13_hv_nmos w=5u l=0.45u   $ half size, takes back half the channel
Xsin_dummy_pa in ph_s in vdd sg13_hv_pmos w=10u l=0.4u
Xsin_dummy_nb s ph_s_n s vss sg13_hv_nmos w=5u l=0.45u
Xsin_dummy_pb s ph_s s vdd sg13_hv_pmos w=10u l=0.4u

* SAZ
Xsaz_n g ph_az az vss sg13_hv_nmos w=2u l=0.45u   $ small charge on g
Xsaz_p g ph_az_n az vdd sg13_hv_pmos w=8u l=0.4u   $ g sits near vdd, where the PMOS carries
Xsaz_dummy_na g ph_az_n g vss sg13_hv_nmos w=1u l=0.45u   $ half size, takes back half the channel
Xsaz_dummy_pa g ph_az g vdd sg13_hv_pmos w=4u l=0.4u
Xsaz_dummy_nb az ph_az_n az vss sg13_hv_nmos w=1u l=0.45u
Xsaz_dummy_pb az ph_az az vdd sg13_hv_pmos w=4u l=0.4u

* SFB
Xsfb_n fb ph_f_late s vss sg13_hv_nmos w=4u l=0.45u   $ small because half its charge lands on the column
Xsfb_p fb ph_f_late_n s vdd sg13_hv_pmos w=8u l=0.4u
Xsfb_dummy_na fb ph_f_late_n fb vss sg13_hv_nmos w=2u l=0.45u   $ half size, takes back half the channel
Xsfb_dummy_pa fb ph_f_late fb vdd sg13_hv_pmos w=4u l=0.4u
Xsfb_dummy_nb s ph_f_late_n s vss sg13_hv_nmos w=2u l=0.45u
Xsfb_dummy_pb s ph_f_late s vdd sg13_hv_pmos w=4u l=0.4u

* SOUT
Xsout_n o ph_f out vss sg13_hv_nmos w=4u l=0.45u   $ small for injection, the line adds 2 kOhm anyway
Xsout_p o ph_f_n out vdd sg13_hv_pmos w=16u l=0.4u   $ wide PMOS evens the kick at both ends of the range
Xsout_dummy_na o ph_f_n o vss sg13_hv_nmos w=2u l=0.45u   $ half size, takes back half the channel
Xsout_dummy_pa o ph_f o vdd sg13_hv_pmos w=8u l=0.4u
Xsout_dummy_nb out ph_f_n out vss sg13_hv_nmos w=2u l=0.45u
Xsout_dummy_pb out ph_f out vdd sg13_hv_pmos w=8u l=0.4u

* SAMPLING CAPACITORS
XCS0 g s cap_cmim w=20.8u l=20.8u                     $ four plates, 1200 trim units, 2.6 pF
XCS1 g s cap_cmim w=20.8u l=20.8u
XCS2 g s cap_cmim w=20.8u l=20.8u
XCS3 g s cap_cmim w=20.8u l=20.8u
XCG0 g vdd cap_cmim w=20.8u l=20.8u                   $ six plates, 1.5 CS, beta near 0.38
XCG1 g vdd cap_cmim w=20.8u l=20.8u
XCG2 g vdd cap_cmim w=20.8u l=20.8u
XCG3 g vdd cap_cmim w=20.8u l=20.8u
XCG4 g vdd cap_cmim w=20.8u l=20.8u
XCG5 g vdd cap_cmim w=20.8u l=20.8u

* TRIM DAC
XCbit0_0 g plate0 cap_cmim w=1.15u l=1.15u       $ unit, smallest plate MIM.a and MIM.f allow
XCbit1_0 g plate1 cap_cmim w=1.15u l=1.15u
XCbit1_1 g plate1 cap_cmim w=1.15u l=1.15u
XCbit2_0 g plate2 cap_cmim w=1.15u l=1.15u
XCbit2_1 g plate2 cap_cmim w=1.15u l=1.15u
XCbit2_2 g plate2 cap_cmim w=1.15u l=1.15u
XCbit2_3 g plate2 cap_cmim w=1.15u l=1.15u
XCbit3_0 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_1 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_2 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_3 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_4 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_5 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_6 g plate3 cap_cmim w=1.15u l=1.15u
XCbit3_7 g plate3 cap_cmim w=1.15u l=1.15u
XCbit4_0 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_1 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_2 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_3 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_4 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_5 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_6 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_7 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_8 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_9 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_10 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_11 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_12 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_13 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_14 g plate4 cap_cmim w=1.15u l=1.15u
XCbit4_15 g plate4 cap_cmim w=1.15u l=1.15u

* OFFSET CAPACITOR
XCoffset0 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset1 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset2 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset3 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset4 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset5 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset6 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset7 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset8 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset9 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset10 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset11 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset12 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset13 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset14 g plate_offset cap_cmim w=1.15u l=1.15u
XCoffset_top g offset_mid cap_cmim w=1.15u l=1.15u          $ two units in series, the half unit
XCoffset_bottom offset_mid plate_offset cap_cmim w=1.15u l=1.15u

* CALIBRATION HALF STEP
XChalf_top g half_mid cap_cmim w=1.15u l=1.15u
XChalf_bottom half_mid plate_half cap_cmim w=1.15u l=2.3u         $ two units, against the midpoint's wiring

* MIDPOINT RESET
* The series midpoints are set to vddl while ph_az is high, through PMOS in an nwell on vddl.
* Reset to vss they would swing to -vddl/2 when the plates fall and leak through the junctions.
XRoffset offset_mid ph_az_n vddl vddl sg13_hv_pmos w=0.3u l=0.4u   $ minimum, its charge reaches g halved
XRhalf half_mid ph_az_n vddl vddl sg13_hv_pmos w=0.3u l=0.4u

* PLATE DRIVERS
Xdown_p sample_n ph_s vddl vddl sg13_hv_pmos w=1u l=0.4u     $ level-down, hv gates take the vdd-level phase
Xdown_n sample_n ph_s vss vss sg13_hv_nmos w=1u l=0.45u
Xoffset_p plate_offset sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xoffset_n plate_offset sample_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xbit0_nand_pa bit0_n trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u   $ near minimum, plates load 35 fF at most
Xbit0_nand_pb bit0_n sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit0_nand_na bit0_n trim0 bit0_stack vss sg13_lv_nmos w=1u l=0.13u
Xbit0_nand_nb bit0_stack sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xbit0_inv_p plate0 bit0_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit0_inv_n plate0 bit0_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xbit1_nand_pa bit1_n trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit1_nand_pb bit1_n sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit1_nand_na bit1_n trim1 bit1_stack vss sg13_lv_nmos w=1u l=0.13u
Xbit1_nand_nb bit1_stack sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xbit1_inv_p plate1 bit1_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit1_inv_n plate1 bit1_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xbit2_nand_pa bit2_n trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit2_nand_pb bit2_n sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit2_nand_na bit2_n trim2 bit2_stack vss sg13_lv_nmos w=1u l=0.13u
Xbit2_nand_nb bit2_stack sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xbit2_inv_p plate2 bit2_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit2_inv_n plate2 bit2_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xbit3_nand_pa bit3_n trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit3_nand_pb bit3_n sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit3_nand_na bit3_n trim3 bit3_stack vss sg13_lv_nmos w=1u l=0.13u
Xbit3_nand_nb bit3_stack sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xbit3_inv_p plate3 bit3_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit3_inv_n plate3 bit3_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xbit4_nand_pa bit4_n trim4 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit4_nand_pb bit4_n sample_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit4_nand_na bit4_n trim4 bit4_stack vss sg13_lv_nmos w=1u l=0.13u
Xbit4_nand_nb bit4_stack sample_n vss vss sg13_lv_nmos w=1u l=0.13u
Xbit4_inv_p plate4 bit4_n vddl vddl sg13_lv_pmos w=1u l=0.13u
Xbit4_inv_n plate4 bit4_n vss vss sg13_lv_nmos w=0.5u l=0.13u

Xhalf_nor_pa half_stack done vddl vddl sg13_lv_pmos w=2u l=0.13u
Xhalf_nor_pb plate_half sample_n half_stack vddl sg13_lv_pmos w=2u l=0.13u
Xhalf_nor_na plate_half done vss vss sg13_lv_nmos w=0.5u l=0.13u
Xhalf_nor_nb plate_half sample_n vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends core
