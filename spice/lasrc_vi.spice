* lasrc V-to-I and bias

.subckt lasrc_vi VDD VSS EN VG VFB VHR IBC1 IBC2 VBD VBDC

* enable
XIEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* master, 20 uA; L 3 um and 3 um fingers, shared by every copy of VG.
* W/L 6 keeps it in strong inversion (gm/Id about 7): its threshold error reaches ICH
* through the DAC copy, and in strong inversion that error falls as 1/L. At W/L 3 its
* Vdsat (0.32 V at ss) left it and its copies 2 to 5 mV of margin at 1.08 V, where the
* copy ratio fell 0.10%; at W/L 6 (Vdsat 0.24 V) they keep about 80 mV. At L 3 the gate
* area on VG is an eighth more than at W/L 3 and L 4; twice the area took the loop's phase
* margin at fast_hot from 64 to 43 degrees.
XMP ma VG VDD VDD sg13_lv_pmos w=18u l=3u ng=6
* cascode gate at the 0.2 V tap of R1, so no bias branch and no start-up state
XMC VFB vc ma ma sg13_lv_pmos w=10u l=0.5u ng=2

* R1 = 15 kOhm (three segments) and R2 = 5 kOhm, one segment size for ratio match
XR1A VFB t3 VSS rppd w=1u l=19.2u b=0
XR1B t3 vc VSS rppd w=1u l=19.2u b=0
XR1C vc VHR VSS rppd w=1u l=19.2u b=0
XR2 VHR VSS VSS rppd w=1u l=19.2u b=0
XCHR VHR VSS cap_cmim w=36u l=36u
* wire estimates
CWVG VG VSS 20f
CWHR VHR VSS 100f

* copy to the NMOS reference, 10 uA
XPN an VG VDD VDD sg13_lv_pmos w=9u l=3u ng=3
XPNC vn vc an an sg13_lv_pmos w=5u l=0.5u
* copy to the DAC's own NMOS reference, 10 uA; it sets ICH, so it has the
* master's finger
XPM am VG VDD VDD sg13_lv_pmos w=9u l=3u ng=3
* XPMC 5.4 um, not the master's 5 um finger: its drain (vnd, 0.51 V) sits 0.1 V above XMC's
* (VFB), and at 5 um DIBL, and at fast_hot the edge of saturation, lifted am 2.5 to 12 mV above
* ma; XPM then had less Vsd than XMP, and the copy ratio fell 0.015 to 0.035% from 1.2 to
* 1.08 V as both neared the edge of saturation. At 5.4 um am sits within 5 mV of ma.
XPMC vnd vc am am sg13_lv_pmos w=5.4u l=0.5u
* copy for the low NMOS cascode bias, 2.5 uA
XPV av VG VDD VDD sg13_lv_pmos w=2.25u l=3u
XPVC vncl vc av av sg13_lv_pmos w=1.25u l=0.5u

* NMOS reference, a plain diode of two 5 uA units
XNR vn vn VSS VSS sg13_lv_nmos w=4u l=2u m=2

* low cascode bias
XNV vncl vncl VSS VSS sg13_lv_nmos w=0.5u l=8u

* DAC reference, 10 uA. W8/L16 in strong inversion (gm/Id about 6, 128 um2 a
* finger): this pair's threshold error goes to ICH one to one. Cascoded like its
* sink, so both sit at the same Vds well below Vgs, which VBD can hold at slow_cold.
* At fast_hot XNDC and XPMC leave saturation by tens of mV; XND and XDM still sit
* within 40 mV of each other, and ICH / Iref moves 0.4% from typical.
XNDC vnd vncl nd VSS sg13_lv_nmos w=16u l=0.5u ng=4
XND nd vnd VSS VSS sg13_lv_nmos w=8u l=16u

* comparator bias sinks, 5 uA each (one unit of the NMOS reference): each comparator mirrors it
* at one unit to 5 uA a unit of its tails
XI1C IBC1 vncl i1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XI1 i1 vn VSS VSS sg13_lv_nmos w=4u l=2u
XI2C IBC2 vncl i2 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XI2 i2 vn VSS VSS sg13_lv_nmos w=4u l=2u

* DAC master, 20 uA, about 171 units
* 114 fingers of W2/L4, as in the DAC's base: 1.5 units of W4/L12 a finger, a ninth
* of their gate. Fingers, not m=, so that the 4 nm width error is not one draw for the
* whole master. The count keeps ICH(typ_code) / Iref within 0.3% of the first cut's.
XM1 xm VBD VDD VDD sg13_lv_pmos w=228u l=4u ng=114
* same density as the DAC cascodes
XM1C ym VBDC xm VDD sg13_lv_pmos w=342u l=0.5u ng=38
* PA replica at 20/27 of the loop's PA width. Its drain is VBD, so it runs in triode and the
* cascode drain sits near VBD (0.79 V at typ), not at ICH (0.50 V); both the master and the
* units are cascoded, so the difference moves ICH little. The master branch has no room for
* it at slow_cold (VFB + Vsg(PA) > VDD).
XPAR VBD VSS ym ym sg13_lv_pmos w=6u l=0.13u ; bulk on its source, as the loop's PA
* Two cascodes: VBD follows VDD, and behind XDMC alone (a gain of about 25, no more than 50 even
* at L 4) dm moved 5 to 9 mV from 1.08 to 1.2 V, which moved XDM (gds/Id 0.13 to 0.19 /V, a
* long device in this model) and ICH 0.07 to 0.09% against XND. Behind XDMC2 dm moves 1 to
* 4 mV over 1.08 to 1.32 V, and each cascode keeps at least 0.14 V of Vds at 1.08 V.
XDMC2 VBD vnch dm2 VSS sg13_lv_nmos w=32u l=0.5u ng=8
XDMC dm2 vncl dm VSS sg13_lv_nmos w=32u l=0.5u ng=8
XDM dm vnd VSS VSS sg13_lv_nmos w=16u l=16u ng=2

* upper sink cascode gate vnch, 0.88 V at every corner and within 9 mV over the supply: 1.75 uA
* (ten master fingers on VBD) through 156 kOhm of rppd and a diode like XNV. A copy of Iref
* through an rppd drops a fixed share of VREF and the diode moves as vncl does (0.68 to 0.71 V).
* It is fed from VBD, not VG: a copy of VG would leave saturation with only 0.2 V across it at
* 1.08 V, and its current, and vnch, would follow VDD.
XPH vnch VBD VDD VDD sg13_lv_pmos w=20u l=4u ng=10
XRNH vnch nh VSS rppd w=0.5u l=300u b=0
XNH nh nh VSS VSS sg13_lv_nmos w=0.5u l=8u
* vnch at VDD during the boost, so that XDMC2 is a closed switch while VBD is still high and XPH
* gives nothing; it settles in some tens of ns after the boost lets go
XVNS vnch pulseb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* DAC cascode gate, 5 uA diode in strong inversion. W1.65 sets the units' Vds so that
* unit and cascode keep equal saturation margins at slow_cold with ICH at code 127
* (about 112 mV each); at typical and fast_hot the unit keeps 140 mV or more.
XBC VBDC VBDC bcp VDD sg13_lv_pmos w=1.65u l=1.2u
XBCW bcp enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XBCC VBDC vncl bc VSS sg13_lv_nmos w=4u l=0.5u
XBCS bc vn VSS VSS sg13_lv_nmos w=4u l=2u

* start-up boost: for about 0.3 us after EN a diode near the master's current density,
* with four times its current, is tied to VBD. It has its own node, so opening the wide
* gate leaves nothing behind on VBD. W1/L2 fingers keep its gate a quarter of the
* master's finger; at equal density they sit some mV below the master's Vgs, so the
* count (380, not the 484 of equal density) splits the error between the corners:
* ICH within -2% (slow_cold) and +2% (fast_hot) when the hold lets go.
XBP bb bb VDD VDD sg13_lv_pmos w=380u l=2u ng=380
XBSW bb pulsed bs VSS sg13_lv_nmos w=20u l=0.13u ng=2
XBSC bs vncb bsc VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=17
XBS bsc vnb VSS VSS sg13_lv_nmos w=4u l=2u m=17
* the boost sink has gate lines of its own: when it lets go its channel charge would
* otherwise kick vnd and vncl, and with them the DAC master sink
XPB ab VG VDD VDD sg13_lv_pmos w=4.5u l=3u ; a quarter of the master's W/L, 5 uA
XPBC vncb vc ab ab sg13_lv_pmos w=2.5u l=0.5u
XNB2 vncb vncb vnb VSS sg13_lv_nmos w=4u l=0.5u ng=2
XNB1 vnb vnb VSS VSS sg13_lv_nmos w=4u l=2u
* wide gate: at slow_cold both halves see only about 0.5 V of drive
XTGN bb pulse VBD VSS sg13_lv_nmos w=40u l=0.13u ng=4
XTGP bb pulseb VBD VDD sg13_lv_pmos w=40u l=0.13u ng=4
XBCL bb pulsed VDD VDD sg13_lv_pmos w=1u l=0.13u

* boost timer: RC on enb, then pulse = EN and not delayed EN; 250 ns at typical,
* 310 ns at slow_cold, 210 ns at fast_hot
XRD enb rd VSS rppd w=0.5u l=360u b=0
XCD rd VSS cap_cmim w=36u l=36u
XDLP dly rd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XDLN dly rd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNRP1 nor1 dly VDD VDD sg13_lv_pmos w=1u l=0.13u
XNRP2 praw enb nor1 VDD sg13_lv_pmos w=1u l=0.13u
XNRN1 praw enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNRN2 praw dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* sharp edges; the boost sink lets go two gates after the gate opens
XPAP pn praw VDD VDD sg13_lv_pmos w=1u l=0.13u
XPAN pn praw VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPBP pulse pn VDD VDD sg13_lv_pmos w=2u l=0.13u
XPBN pulse pn VSS VSS sg13_lv_nmos w=1u l=0.13u
XPCP pulseb pulse VDD VDD sg13_lv_pmos w=2u l=0.13u
XPCN pulseb pulse VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDP pulsed pulseb VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN pulsed pulseb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* timer capacitor to VDD while EN is low, so that the pulse also comes when EN rises
* soon after power-up: through the 0.36 us RC alone it would still be near VSS
XRDC rd EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* power-down clamps
XQBD VBD EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* VBDC rests low, so that its diode pulls it up fast at EN
XQBC VBDC enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQN vn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQND vnd enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNL vncl enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNH vnch enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNB vncb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQBP bcp enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends lasrc_vi
