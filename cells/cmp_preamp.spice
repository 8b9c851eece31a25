.subckt cmp_preamp vdd vss in out cmp_az cmp_sel en vbp outp outn azp azn

* PHASE INVERTERS
XMazp az_b cmp_az vdd vdd sg13_hv_pmos w=1u l=0.4u
XMazn az_b cmp_az vss vss sg13_hv_nmos w=0.5u l=0.45u
XMselp sel_b cmp_sel vdd vdd sg13_hv_pmos w=1u l=0.4u
XMseln sel_b cmp_sel vss vss sg13_hv_nmos w=0.5u l=0.45u

* PLATE A SELECTION, GATED BY EN
* Once done is high, hold keeps plate A on in whatever cmp_sel does, so nothing of the comparator
* reaches the held column after calibration.
XMgate_pa sel_stack sel_b vdd vdd sg13_hv_pmos w=2u l=0.4u
XMgate_pb sel_on hold sel_stack vdd sg13_hv_pmos w=2u l=0.4u
XMgate_na sel_on sel_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMgate_nb sel_on hold vss vss sg13_hv_nmos w=0.5u l=0.45u
XMoffp sel_off sel_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMoffn sel_off sel_on vss vss sg13_hv_nmos w=0.5u l=0.45u

* SLOW CLOSE OF THE AUTO-ZERO SWITCHES
* The gates can sit far from the outputs when auto-zero starts (after power-up or an overload), and a fast
* switch would share their 384 fF with the outputs at once. az_on rises in about 250 ns so the diode
* loads take that charge as it comes. It falls fast, so the end of auto-zero keeps its timing.
XMons az_source vbp vdd vdd sg13_hv_pmos w=2u l=2u      $ one mirror unit, 2 uA
XMonp az_on az_b az_source vdd sg13_hv_pmos w=1u l=0.4u
XMonn az_on az_b vss vss sg13_hv_nmos w=2u l=0.45u
XCon az_on vss cap_cmim w=10u l=10u                     $ 150 fF, 2 uA ramps it in 250 ns

* PLATE A, IN OR OUT
XMain pa sel_off in vss sg13_hv_nmos w=1u l=0.45u        $ passes the low half of 0.5 to 2.5 V
XMaip pa sel_on in vdd sg13_hv_pmos w=2u l=0.4u          $ passes the high half
XMaon pa sel_on out vss sg13_hv_nmos w=1u l=0.45u
XMaop pa sel_off out vdd sg13_hv_pmos w=2u l=0.4u

* PLATE B, ALWAYS ON IN
* A closed gate keeps plate B's source resistance equal to plate A's, so a move of in reaches both gates alike.
XMbin pb vdd in vss sg13_hv_nmos w=1u l=0.45u
XMbip pb vss in vdd sg13_hv_pmos w=2u l=0.4u

* INPUT CAPACITORS
XCa ga pa cap_cmim w=16u l=16u                          $ 384 fF, large against the switch charge and the pair's gate
XCb gb pb cap_cmim w=16u l=16u

* AUTO-ZERO SWITCHES
XMza ga az_on azn vss sg13_hv_nmos w=1u l=0.45u        $ gates sit near 0.8 V, so an NMOS alone passes
XMda ga az_b ga vss sg13_hv_nmos w=0.5u l=0.45u         $ half-size dummy
XMzb gb az_on azp vss sg13_hv_nmos w=1u l=0.45u
XMdb gb az_b gb vss sg13_hv_nmos w=0.5u l=0.45u

* TAIL AND INPUT PAIR
XMt tail vbp vdd vdd sg13_hv_pmos w=2u l=2u m=4          $ four mirror units, 8 uA
XCbp vdd vbp cap_cmim w=10u l=10u                       $ 150 fF, holds the tail current when an overload swings the tail node
XM1 outn ga tail tail sg13_hv_pmos w=16u l=0.5u         $ weak inversion, small gate against the 384 fF plate
XM2 outp gb tail tail sg13_hv_pmos w=16u l=0.5u

* LOADS
* Diode loads hold each output one Vgs above vss at any tail current. The cross pair is 0.92 of the diode
* and raises the differential gain to about 34 without reaching a latch.
XMd1 outn outn vss vss sg13_hv_nmos w=4u l=4u            $ long, so k holds under mismatch
XMd2 outp outp vss vss sg13_hv_nmos w=4u l=4u
XMx1 outn outp vss vss sg13_hv_nmos w=3.68u l=4u         $ k = 0.92
XMx2 outp outn vss vss sg13_hv_nmos w=3.68u l=4u

* HOLD LOW WHILE DISABLED
* en is a vddl-level signal, so the inverter is ratioed against a long, weak pull-up.
XMhp hold vss vdd vdd sg13_hv_pmos w=0.5u l=20u
XMhn hold en vss vss sg13_hv_nmos w=4u l=0.45u
XMclp outp hold vss vss sg13_hv_nmos w=1u l=0.45u
XMcln outn hold vss vss sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS (estimates)
Cw_ga ga vss 5f
Cw_gb gb vss 5f
Cw_pa pa vss 8f
Cw_pb pb vss 8f
Cw_sel_on sel_on vss 3f
Cw_sel_off sel_off vss 3f
Cw_tail tail vss 5f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends cmp_preamp
