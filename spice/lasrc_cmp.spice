* lasrc comparator

.subckt lasrc_cmp VDD VSS INP INN IB OUT

* bias from the sunk IB current, 5 uA units of W4/L1
XMB1 IB IB VDD VDD sg13_lv_pmos w=4u l=1u ; two units carry IB
XMB2 IB IB VDD VDD sg13_lv_pmos w=4u l=1u

* first stage: 30 uA tail
XT1A T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1B T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1C T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1D T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1E T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1F T1 IB VDD VDD sg13_lv_pmos w=4u l=1u

* input pair, three instances a side: 24 um2 a side, about 0.65 mV of offset
* Bulk at VDD, so the pair's threshold does not follow the plate.
XM1A D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM1B D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM1C D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2A D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2B D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2C D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2

* first loads: resistors, which have no threshold to mismatch
XR1 D1 VSS VSS rppd w=1u l=65u b=0 ; 17 kOhm, D near 0.3 V, a gain of about 5
XR2 D2 VSS VSS rppd w=1u l=65u b=0

* slope lead
* RB and CY delay the plate by about 9 ns, and a second pair, 15 uA against the
* main pair's 30, adds the plate's lead over that copy to the first loads. On a
* steady ramp this moves the trip earlier by a fixed time set by RB*CY and the
* pairs' gm ratio, which cancels most of the chain's lag; on a slow ramp the
* trip level is left alone. The lead pair's offset enters at a third of its size.
XTAA TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XTAB TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XTAC TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XA1 D1 INN TA VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; 8 um2, like a second-stage device
XA2 D2 Y TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRB INN Y VSS rppd w=0.5u l=120u b=0 ; about 62 kOhm
XCY Y VSS cap_cmim w=10u l=10u ; about 150 fF

* second stage: 20 uA tail, offset divided by the first stage's gain
XT2A T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT2B T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT2C T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT2D T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XM3 E1 D1 T2 VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; 8 um2: about 0.2 mV at the input
XM4 E2 D2 T2 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XR3 E1 VSS VSS rppd w=1u l=60u b=0 ; 16 kOhm, E near 0.16 V
XR4 E2 VSS VSS rppd w=1u l=60u b=0

* third stage: 15 uA tail into NMOS diodes with 0.7 cross-coupling
XT3A T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT3B T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT3C T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XM5 F1 E1 T3 VDD sg13_lv_pmos w=4u l=0.25u
XM6 F2 E2 T3 VDD sg13_lv_pmos w=4u l=0.25u
XN1 F1 F1 VSS VSS sg13_lv_nmos w=2u l=0.5u ; 1 um2 loads, their offset divided by about 20
XN2 F2 F2 VSS VSS sg13_lv_nmos w=2u l=0.5u
XN1X F1 F2 VSS VSS sg13_lv_nmos w=1.4u l=0.5u ; 0.7 of the diode: gain without latching
XN2X F2 F1 VSS VSS sg13_lv_nmos w=1.4u l=0.5u

* PMOS nodes for the pull-up, copies of the F diodes
XN3 H1 F1 VSS VSS sg13_lv_nmos w=2u l=0.5u
XN4 H2 F2 VSS VSS sg13_lv_nmos w=2u l=0.5u
XP1 H1 H1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 H2 H2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1X H1 H2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ; 0.7 of the diode
XP2X H2 H1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u

* push-pull
* The chain is symmetric up to here, so a supply step moves both sides alike.
* Two F-diode copies against 3.4 H-diode widths: the diodes carry 1/1.7 of
* their branch, so the two currents are equal at balance.
XON PP F2 VSS VSS sg13_lv_nmos w=4u l=0.5u
XOP PP H1 VDD VDD sg13_lv_pmos w=3.4u l=0.13u
XPK PP VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ; keeper: holds PP low, so OUT low, with IB off

* output inverters for the latch inputs and their wiring
XI1N Q PP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P Q PP VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2N OUT Q VSS VSS sg13_lv_nmos w=2u l=0.13u ; drives about 50 fF
XI2P OUT Q VDD VDD sg13_lv_pmos w=4u l=0.13u

.ends lasrc_cmp
