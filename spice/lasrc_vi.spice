* lasrc V-to-I and bias

.subckt lasrc_vi VDD VSS EN VG VFB VHR IBC1 IBC2 VBD VBDC

* enable
XIEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* master, 20 uA; L 2 um and 4 um fingers, shared by every copy of VG
XMP ma VG VDD VDD sg13_lv_pmos w=16u l=2u ng=4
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
XPN an VG VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XPNC vn vc an an sg13_lv_pmos w=5u l=0.5u
* copy for the exact NMOS cascode bias, 5 uA
XPS as VG VDD VDD sg13_lv_pmos w=4u l=2u
XPSC vnc vc as as sg13_lv_pmos w=2.5u l=0.5u
* copy for the low NMOS cascode bias, 2.5 uA
XPV av VG VDD VDD sg13_lv_pmos w=2u l=2u
XPVC vncl vc av av sg13_lv_pmos w=1.25u l=0.5u

* NMOS reference, a plain diode of two 5 uA units
XNR vn vn VSS VSS sg13_lv_nmos w=4u l=2u m=2

* exact cascode bias: a unit and a cascode stacked as diodes, so the cascoded
* sinks hold their bottom device at Vds = Vgs, as in the reference, at any temperature
XNS2 vnc vnc vns VSS sg13_lv_nmos w=4u l=0.5u ng=2
XNS1 vns vns VSS VSS sg13_lv_nmos w=4u l=2u

* low cascode bias, for sinks whose drains sit too low for vnc and whose ratio
* does not set ICH
XNV vncl vncl VSS VSS sg13_lv_nmos w=0.5u l=8u

* comparator bias sinks, 10 uA each
XI1C IBC1 vncl i1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XI1 i1 vn VSS VSS sg13_lv_nmos w=4u l=2u m=2
XI2C IBC2 vncl i2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XI2 i2 vn VSS VSS sg13_lv_nmos w=4u l=2u m=2

* DAC master, 20 uA = 175 units
* W1/L2 m=69: about 175 units of W2/L10 at typical, a tenth of their gate
XM1 xm VBD VDD VDD sg13_lv_pmos w=1u l=2u m=69
* same density as the DAC cascodes
XM1C ym VBDC xm VDD sg13_lv_pmos w=176u l=0.5u ng=20
* PA replica at 20/27 of the loop's PA width: the cascode drain sits where ICH sits.
* The master branch has no room for it at slow_cold (VFB + Vsg(PA) > VDD), so it is here.
XPAR VBD VSS ym VDD sg13_lv_pmos w=6u l=0.13u
XDMC VBD vnc dm VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=4
XDM dm vn VSS VSS sg13_lv_nmos w=4u l=2u m=4

* DAC cascode gate, 5 uA diode in strong inversion: the units keep about 0.2 V
* across them (Vdsat 0.12 to 0.17 V)
XBC VBDC VBDC bcp VDD sg13_lv_pmos w=0.85u l=1.2u m=2
XBCW bcp enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XBCC VBDC vncl bc VSS sg13_lv_nmos w=4u l=0.5u
XBCS bc vn VSS VSS sg13_lv_nmos w=4u l=2u

* start-up boost: for about 0.3 us after EN a diode at the master's current density
* (W1/L2 fingers as in the master), with four times its current, is tied to VBD.
* It has its own node, so opening the wide gate leaves nothing behind on VBD.
XBP bb bb VDD VDD sg13_lv_pmos w=285u l=2u ng=285
XBSW bb pulsed bs VSS sg13_lv_nmos w=20u l=0.13u ng=2
XBSC bs vncb bsc VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=17
XBS bsc vnb VSS VSS sg13_lv_nmos w=4u l=2u m=17
* the boost sink has gate lines of its own, a stack like vn and vnc: when it lets go
* its channel charge would otherwise kick vn and vnc, and with them the DAC master sink
XPB ab VG VDD VDD sg13_lv_pmos w=4u l=2u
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

* power-down clamps
XQBD VBD EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* VBDC rests low, so that its diode pulls it up fast at EN
XQBC VBDC enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQN vn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNC vnc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNL vncl enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNB vncb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQBP bcp enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends lasrc_vi
