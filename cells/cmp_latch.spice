.subckt cmp_latch vddl vss outp outn cmp_clk dec

* STRONGARM
XMt tail cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u
XM1 x1 outp tail vss sg13_lv_nmos w=4u l=2u              $ 8 um2 for offset, narrow for less kickback
XM2 x2 outn tail vss sg13_lv_nmos w=4u l=2u
XM3 lo1 lo2 x1 vss sg13_lv_nmos w=2u l=0.25u
XM4 lo2 lo1 x2 vss sg13_lv_nmos w=2u l=0.25u
XM5 lo1 lo2 vddl vddl sg13_lv_pmos w=2u l=0.25u
XM6 lo2 lo1 vddl vddl sg13_lv_pmos w=2u l=0.25u

* PRECHARGE
* The precharge devices are weak on purpose. Recharging x1, x2 and the channels of the input pair takes
* some 20 ns at a few uA, which the preamp outputs absorb, where a fast precharge kicks them up by 0.3 V.
XMp1 lo1 cmp_clk vddl vddl sg13_lv_pmos w=0.3u l=4u
XMp2 lo2 cmp_clk vddl vddl sg13_lv_pmos w=0.3u l=4u

* INNER NODE EQUALIZER
* After an overload one inner node is left near 0 and the other near 1.3 V, and without precharge they
* recover over microseconds, so the next decision followed the last one. Shorting x1 to x2 while
* cmp_clk is low removes that memory without the common-mode kick of a precharge.
XMeq x1 cmp_clk x2 vddl sg13_lv_pmos w=1u l=0.13u

* SET AND RESET BUFFERS
* Inverters keep the SR latch's state off lo1 and lo2, which would otherwise carry a few millivolts of hysteresis.
XMsp set lo1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XMsn set lo1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrp reset lo2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XMrn reset lo2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* SR LATCH
XMq1 qn1 reset vddl vddl sg13_lv_pmos w=1u l=0.13u
XMq2 q qb qn1 vddl sg13_lv_pmos w=1u l=0.13u
XMq3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr1 qn2 set vddl vddl sg13_lv_pmos w=1u l=0.13u
XMr2 qb q qn2 vddl sg13_lv_pmos w=1u l=0.13u
XMr3 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT
XMop dec qb vddl vddl sg13_lv_pmos w=2u l=0.13u
XMon dec qb vss vss sg13_lv_nmos w=1u l=0.13u

.ends cmp_latch
