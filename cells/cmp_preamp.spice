.subckt cmp_preamp vdd vss in out cmp_az cmp_sel en vbp outp outn azp azn

* PHASE INVERTERS
XMazp az_b cmp_az vdd vdd sg13_hv_pmos w=1u l=0.4u
XMazn az_b cmp_az vss vss sg13_hv_nmos w=0.5u l=0.45u
XMselp sel_b cmp_sel vdd vdd sg13_hv_pmos w=1u l=0.4u
XMseln sel_b cmp_sel vss vss sg13_hv_nmos w=0.5u l=0.45u

* RELEASE AFTER CALIBRATION
* en is a vddl-level signal, so XMrn and XMhn are ratioed against long, weak pull-ups. rel opens the in
* switches within 100 ns of the fall of en, because the preamp's bias turns off with en and its settling
* would otherwise reach in through the plates while the buffer samples. hold closes the vss switches and
* the clamps only after cmp_az rises, inside ph_f, when in no longer reaches the buffer. The keeper holds
* hold high after cmp_az falls, until en rises again.
XMrp rel vss vdd vdd sg13_hv_pmos w=0.5u l=20u          $ as XMhp, fast on this light node
XMrn rel en vss vss sg13_hv_nmos w=4u l=0.45u
XMrbp rel_b rel vdd vdd sg13_hv_pmos w=1u l=0.4u
XMrbn rel_b rel vss vss sg13_hv_nmos w=0.5u l=0.45u
XMhs hold_set az_b vdd vdd sg13_hv_pmos w=0.5u l=0.4u   $ short switch, so az_b injects little charge into hold
XMhp hold vss hold_set vdd sg13_hv_pmos w=0.5u l=20u
XMhk hold hold_b vdd vdd sg13_hv_pmos w=0.5u l=20u      $ keeper, as weak as XMhp so that XMhn resets through both
XMhn hold en vss vss sg13_hv_nmos w=4u l=0.45u
XMhbp hold_b hold vdd vdd sg13_hv_pmos w=1u l=0.4u
XMhbn hold_b hold vss vss sg13_hv_nmos w=0.5u l=0.45u

* PLATE A SELECTION
* sel_on puts plate A on out and a_on puts it on in. a_on also waits for sel_on to fall, so plate A
* never joins in to out. sel_on is low while hold is high, when both plates sit on vss, and a_on is low
* from the rise of rel on.
XMgate_pa sel_stack sel_b vdd vdd sg13_hv_pmos w=2u l=0.4u
XMgate_pb sel_on hold sel_stack vdd sg13_hv_pmos w=2u l=0.4u
XMgate_na sel_on sel_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMgate_nb sel_on hold vss vss sg13_hv_nmos w=0.5u l=0.45u
XMoffp sel_off sel_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMoffn sel_off sel_on vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnor_pa a_stack cmp_sel vdd vdd sg13_hv_pmos w=3u l=0.4u
XMnor_pb a_stack2 sel_on a_stack vdd sg13_hv_pmos w=3u l=0.4u
XMnor_pc a_on rel a_stack2 vdd sg13_hv_pmos w=3u l=0.4u
XMnor_na a_on cmp_sel vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnor_nb a_on sel_on vss vss sg13_hv_nmos w=0.5u l=0.45u
XMnor_nc a_on rel vss vss sg13_hv_nmos w=0.5u l=0.45u
XMaoffp a_off a_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMaoffn a_off a_on vss vss sg13_hv_nmos w=0.5u l=0.45u

* SLOW CLOSE OF THE AUTO-ZERO SWITCHES
* The gates can sit far from the outputs when auto-zero starts (after power-up or an overload), and a fast
* switch would share the input capacitors' charge with the outputs at once. az_on rises in about 500 ns
* so the diode loads take that charge as it comes. It falls fast, so the end of auto-zero keeps its timing.
* From the rise of rel on az_on stays high, with the tails off, so the gates follow the outputs while
* the plates float and the clamped outputs once hold is high. Floating gates would follow the first tail
* down, and the fall of the plates to vss would then take them below vss.
XMons az_source vbp vdd vdd sg13_hv_pmos w=2u l=2u      $ one mirror unit, 2 uA
XMonp az_on az_b az_source vdd sg13_hv_pmos w=1u l=0.4u
XMonn az_on az_b az_stack vss sg13_hv_nmos w=2u l=0.45u
XMonh az_stack rel_b vss vss sg13_hv_nmos w=2u l=0.45u
XMonk az_on rel_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XCon az_on vss cap_cmim w=14u l=14u                     $ 300 fF, 2 uA ramps it in 500 ns
XMoffazp az_off az_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMoffazn az_off az_on vss vss sg13_hv_nmos w=0.5u l=0.45u

* PLATE A, ON IN, ON OUT OR ON VSS
XMain pa a_on in vss sg13_hv_nmos w=1u l=0.45u         $ passes the low half of 0.5 to 2.5 V
XMaip pa a_off in vdd sg13_hv_pmos w=2u l=0.4u          $ passes the high half
XMaon pa sel_on out vss sg13_hv_nmos w=1u l=0.45u
XMaop pa sel_off out vdd sg13_hv_pmos w=2u l=0.4u
XMaz pa hold vss vss sg13_hv_nmos w=0.5u l=10u          $ weak, so the closed auto-zero switches hold the gates at vss as the plate falls

* PLATE B, ON IN OR ON VSS
* The in switch of plate B matches plate A's, so a move of in reaches both gates alike.
XMbin pb rel_b in vss sg13_hv_nmos w=1u l=0.45u
XMbip pb rel in vdd sg13_hv_pmos w=2u l=0.4u
XMbz pb hold vss vss sg13_hv_nmos w=0.5u l=10u

* INPUT CAPACITORS
* Four equal plates a side, 4 pF, sized for the kT/C that the gates keep as auto-zero opens.
XCa1 ga pa cap_cmim w=26u l=26u                         $ 1.0 pF
XCa2 ga pa cap_cmim w=26u l=26u
XCa3 ga pa cap_cmim w=26u l=26u
XCa4 ga pa cap_cmim w=26u l=26u
XCb1 gb pb cap_cmim w=26u l=26u
XCb2 gb pb cap_cmim w=26u l=26u
XCb3 gb pb cap_cmim w=26u l=26u
XCb4 gb pb cap_cmim w=26u l=26u

* AUTO-ZERO SWITCHES
* The loop closes through both stages, ga onto outn and gb onto outp.
XMza ga az_on azn vss sg13_hv_nmos w=1u l=0.45u        $ gates sit near 0.8 V, so an NMOS alone passes
XMda ga az_off ga vss sg13_hv_nmos w=0.5u l=0.45u       $ half-size dummy, still while hold keeps az_on high
XMzb gb az_on azp vss sg13_hv_nmos w=1u l=0.45u
XMdb gb az_off gb vss sg13_hv_nmos w=0.5u l=0.45u

* FIRST STAGE
* A low gain of about 3, from the ratio of gm/Id of a wide pair near weak inversion to that of long
* diodes. Its outputs carry only the second stage's gates, so its pole stays far above the unity-gain
* frequency of the auto-zero loop.
XMt1 tail1 vbp vdd vdd sg13_hv_pmos w=2u l=2u m=16       $ sixteen mirror units, 32 uA
XM1 fn ga tail1 tail1 sg13_hv_pmos w=96u l=0.5u ng=12   $ gm/Id near 15, 48 um2 for flicker noise
XM2 fp gb tail1 tail1 sg13_hv_pmos w=96u l=0.5u ng=12
XMf1 fn fn vss vss sg13_hv_nmos w=6u l=3u ng=2           $ wide enough to leave M1 twice its saturation voltage at ff_hot
XMf2 fp fp vss vss sg13_hv_nmos w=6u l=3u ng=2

* SECOND STAGE
* Diode loads hold each output one Vgs above vss at any tail current. The cross pair is 0.92 of the
* diode and raises the differential gain to about 30 without reaching a latch.
XMt2 tail2 vbp vdd vdd sg13_hv_pmos w=2u l=2u m=4        $ four mirror units, 8 uA
XCbp vdd vbp cap_cmim w=10u l=10u                       $ 150 fF, holds the tail currents when an overload swings the tail nodes
XM3 outp fn tail2 tail2 sg13_hv_pmos w=16u l=1u ng=2     $ 16 um2 for flicker noise, which the first stage divides by only 3
XM4 outn fp tail2 tail2 sg13_hv_pmos w=16u l=1u ng=2
XMd1 outn outn vss vss sg13_hv_nmos w=3u l=3u ng=2       $ output pole near 2.8 MHz with the latch gates, smaller adds noise
XMd2 outp outp vss vss sg13_hv_nmos w=3u l=3u ng=2
XMx1 outn outp vss vss sg13_hv_nmos w=2.76u l=3u ng=2    $ k = 0.92
XMx2 outp outn vss vss sg13_hv_nmos w=2.76u l=3u ng=2

* CLAMPS WHILE HOLD IS HIGH
XMclp outp hold vss vss sg13_hv_nmos w=1u l=0.45u
XMcln outn hold vss vss sg13_hv_nmos w=1u l=0.45u
XMcfp fp hold vss vss sg13_hv_nmos w=0.5u l=0.45u
XMcfn fn hold vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends cmp_preamp
