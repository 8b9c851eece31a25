.subckt bias vdd vss ibias en vbn vbnb vcn vcp vbp vcn2
* REFERENCE AND NMOS LINES
XMref ibias vbn vss vss sg13_hv_nmos w=12u l=1u                  $ unit, 2 uA near gm/Id 20, saturated at 0.2 V
XRn ibias vbn vss rhigh w=0.5u l=20u                             $ gate filter, no DC drop
XRnb ibias vbnb vss rhigh w=0.5u l=20u                           $ keeps boost kicks off vbn
XCn vbn vss cap_cmim w=10u l=10u                                 $ 150 fF filter
XCnb vbnb vss cap_cmim w=20u l=20u                               $ 600 fF, holds vbnb while the boost switches

* PMOS UNIT FOR VCN
XMpsink pdiode vbn vss vss sg13_hv_nmos w=10u l=1u               $ unit narrowed for its 2.2 V drain
XMpdiode pdiode pdiode vdd vdd sg13_hv_pmos w=2u l=2u            $ 2 uA

* CASCODE GATE VCP
XRcp vdd pdrop vss rhigh w=0.5u l=62u                            $ 200 kOhm, 0.2 V at 1 uA
XMcp vcp vcp pdrop vdd sg13_hv_pmos w=24u l=1u ng=2              $ MC at a tenth of its width and current, two fingers as drawn
XMcpsink vcp vbn vss vss sg13_hv_nmos w=5u l=1u                  $ half unit narrowed for its 2 V drain

* CASCODE GATE VCN
XMcnsource vcn pdiode vdd vdd sg13_hv_pmos w=1u l=2u             $ half unit, 1 uA
XMcn vcn vcn ndrop vss sg13_hv_nmos w=6u l=1u                    $ MNC at a tenth of its width and current
XRcn ndrop vss vss rhigh w=0.5u l=62u                            $ 200 kOhm, 0.2 V at 1 uA

* SECOND CASCODE GATE VCN2
* A branch of its own, so that the kicks of MNC2's gate never reach vcn.
XMcn2source vcn2 pdiode vdd vdd sg13_hv_pmos w=1u l=2u           $ half unit, 1 uA
XMcn2a vcn2 vcn2 cn2_mid vss sg13_hv_nmos w=2u l=1u              $ two diodes, z ends well above y
XMcn2b cn2_mid cn2_mid vss vss sg13_hv_nmos w=2u l=1u

* PREAMP LINE VBP
* vbp has a diode of its own, switched at its sink. Switching the vcn diode instead let the pull-up
* and the pass device fight while en fell slowly, and vcn sagged in the sampling phase.
XMvbp_sink vbp_stack vbn vss vss sg13_hv_nmos w=12u l=1u         $ full unit, its drain sits near 0.5 V behind the switch
XMvbp_switch vbp en vbp_stack vss sg13_hv_nmos w=2u l=0.45u      $ opens the line at its sink while en is low
XMvbp_diode vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u               $ 2 uA, the vbp unit
XMpull vbp enable_p vdd vdd sg13_hv_pmos w=2u l=0.4u             $ tail off while en is low

* PREAMP ENABLE
* The level shifter load is mirrored from vcp, not from a PMOS diode. Fed from a diode,
* it could latch with the pull-up at start-up and leave every PMOS line dead.
* Its gate is kept small because en falls while g is sampled in the first slot after calibration, and
* a 2u/8u load kicked vcp there by 2.7 mV.
XMlsn enable_n en vss vss sg13_hv_nmos w=2u l=0.45u              $ 1.08 V gate still beats the load tenfold
XMlsp enable_n vcp vdd vdd sg13_hv_pmos w=0.5u l=2u              $ fraction of a uA, small gate on vcp
XMinvp enable_p enable_n vdd vdd sg13_hv_pmos w=1u l=0.4u
XMinvn enable_p enable_n vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias
