* lasrc latch and switch drivers

.subckt lasrc_latch VDD VSS EN SETB RSTB NA NB PA PB CLK_OUT

* enable buffer, logic at kit unit widths (0.74/1.12 um) unless noted
XE1N ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XE1P ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* start-up timer, about 0.5 us from EN
XTP T0 ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; off in standby, no current
XR1 T0 T1 VSS rppd w=0.5u l=214u ; four 111 kOhm legs, 445 kOhm
XR2 T1 T2 VSS rppd w=0.5u l=214u
XR3 T2 T3 VSS rppd w=0.5u l=214u
XR4 T3 T VSS rppd w=0.5u l=214u
XC1 T VSS cap_cmim w=28u l=28u ; 1.18 pF, RC = 0.52 us
XTN T ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties the timer with EN low

* threshold detector
* A strong PMOS against a weak NMOS trips near VDD - |Vtp|: later where the RC is
* short (fast, hot, high VDD) and earlier where it is long, so the release stays
* between 0.48 and 0.52 us over the corners.
XDP TS T VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; strong, sets the threshold
XDN TS T VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ; weak, a few uA while T passes
XH1N HOLDB TS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XH1P HOLDB TS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XH2N HOLD HOLDB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XH2P HOLD HOLDB VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* Latch, drivers and switch gate senses at three times the widths that their comments
* give (unit 0.74/1.12 um): on VDDL (1.0 V) at slow_cold the drawn chain from a comparator's
* output to the grounding switch took 1.34 ns at those widths, mostly in its wiring, and
* 0.77 ns at three times (hand runs of the loop cell deck on the extraction with the widths
* scaled); the plan asks at most the 0.79 ns that it took on 1.2 V.

* latch, the inputs gated by HOLD inside each half
* Q = NOT((SETB or HOLD) and QB and VDD), QB = NOT((RSTB or HOLD) and Q and HOLDB):
* one stage from a comparator to the latch; the tied input of Q gives both
* sides the same stack. An undriven comparator output sits at VSS in standby,
* a full-rail level, so no gate draws current.
XQ1N Q SETB Q1 VSS sg13_lv_nmos w=2.22u l=0.13u
XQ4N Q HOLD Q1 VSS sg13_lv_nmos w=2.22u l=0.13u
XQ2N Q1 QB Q2 VSS sg13_lv_nmos w=2.22u l=0.13u
XQ3N Q2 VDD VSS VSS sg13_lv_nmos w=2.22u l=0.13u
XQ1P Q SETB QX VDD sg13_lv_pmos w=6.72u l=0.13u ng=3 ; 2x unit for the two-high stack
XQ4P QX HOLD VDD VDD sg13_lv_pmos w=6.72u l=0.13u ng=3 ; 2x unit for the two-high stack
XQ2P Q QB VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=2
XQ3P Q VDD VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=2
XB1N QB RSTB B1 VSS sg13_lv_nmos w=2.22u l=0.13u
XB4N QB HOLD B1 VSS sg13_lv_nmos w=2.22u l=0.13u
XB2N B1 Q B2 VSS sg13_lv_nmos w=2.22u l=0.13u
XB3N B2 HOLDB VSS VSS sg13_lv_nmos w=2.22u l=0.13u
XB1P QB RSTB BX VDD sg13_lv_pmos w=6.72u l=0.13u ng=3 ; 2x unit for the two-high stack
XB4P BX HOLD VDD VDD sg13_lv_pmos w=6.72u l=0.13u ng=3 ; 2x unit for the two-high stack
XB2P QB Q VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=2
XB3P QB HOLDB VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=2

* switch gate senses, half-size inverters
XV1N NAN NA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XV1P NAN NA VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
XV2N NBN NB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XV2P NBN NB VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
XV3N PAN PA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XV3P PAN PA VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
XV4N PBN PB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XV4P PBN PB VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2

* NA: on for Q once NB is off, off at once on a reset; on in hold
XA1N NAX Q AY1 VSS sg13_lv_nmos w=6.75u l=0.13u ng=3 ; 2x unit for the three-high stack
XA2N AY1 NBN AY2 VSS sg13_lv_nmos w=6.75u l=0.13u ng=3
XA3N AY2 RSTB VSS VSS sg13_lv_nmos w=6.75u l=0.13u ng=3
XA4N NAX HOLD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XA1P AZ Q VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 ; 2x unit for the two-high stack
XA2P AZ NBN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4
XA3P AZ RSTB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4
XA4P NAX HOLD AZ VDD sg13_lv_pmos w=12u l=0.13u ng=6
XA5N NA NAX VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; 18 um switch gate, about 45 fF
XA5P NA NAX VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; 18 um switch gate, about 45 fF

* NB: on for QB once NA is off, off at once on a set; on in hold
XF1N NBX QB FY1 VSS sg13_lv_nmos w=6.75u l=0.13u ng=3
XF2N FY1 NAN FY2 VSS sg13_lv_nmos w=6.75u l=0.13u ng=3
XF3N FY2 SETB VSS VSS sg13_lv_nmos w=6.75u l=0.13u ng=3
XF4N NBX HOLD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XF1P FZ QB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XF2P FZ NAN VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4
XF3P FZ SETB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4
XF4P NBX HOLD FZ VDD sg13_lv_pmos w=12u l=0.13u ng=6
XF5N NB NBX VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; 18 um switch gate, about 45 fF
XF5P NB NBX VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; 18 um switch gate, about 45 fF

* PA (low is on): on at once on a reset, off for Q once PB is on; on in hold
XC1N PAX Q CY1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XC2N CY1 PBN CY2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XC3N CY2 RSTB CY3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XC4N CY3 HOLDB VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XC1P PAX Q VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XC2P PAX PBN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XC3P PAX RSTB VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=2
XC4P PAX HOLDB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XC5N PA PAX VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ; 8 um switch gate, about 20 fF
XC5P PA PAX VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 ; 8 um switch gate, about 20 fF

* PB (low is on): on at once on a set, off for QB once PA is on; off in hold
XD1N PBX QB DY1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XD2N DY1 PAN DY2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XD3N DY2 SETB VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
XD4N PBX HOLD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XD1P DZ QB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XD2P DZ PAN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XD3P DZ SETB VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4
XD4P PBX HOLD DZ VDD sg13_lv_pmos w=12u l=0.13u ng=6
XD5N PB PBX VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ; 8 um switch gate, about 20 fF
XD5P PB PBX VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 ; 8 um switch gate, about 20 fF

* output buffer
XO1N CQ Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XO1P CQ Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XO2N CLK_OUT CQ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; drives lasrc_out's input only, a few fF
XO2P CLK_OUT CQ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; drives lasrc_out's input only, a few fF
* QB carries the same load as Q
XO3N CQB QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XO3P CQB QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends lasrc_latch
