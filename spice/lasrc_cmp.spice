* lasrc comparator

.subckt lasrc_cmp VDD VSS INP INN IB OUT

* bias from the sunk IB current, 5 uA units of W4/L1
XMB1 IB IB VDD VDD sg13_lv_pmos w=4u l=1u ; one unit carries IB, 5 uA: the second unit's 5 uA went to the supply current budget

* first stage: 20 uA tail
XT1A T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1B T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1C T1 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT1D T1 IB VDD VDD sg13_lv_pmos w=4u l=1u

* input pair, three instances a side: 24 um2 a side, about 0.65 mV of offset
* Bulk at VDD, so the pair's threshold does not follow the plate.
XM1A D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM1B D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM1C D1 INN T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2A D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2B D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XM2C D2 INP T1 VDD sg13_lv_pmos w=16u l=0.5u ng=2

* first loads: resistors, which have no threshold to mismatch
XR1 D1 VSS VSS rppd w=1u l=58u b=0 ; 15 kOhm with both pairs' 20 uA a side: D near 0.3 V
XR2 D2 VSS VSS rppd w=1u l=58u b=0

* slope lead
* RB with CY and XA2's gates delays the plate by a few ns, and a second pair,
* the main pair's twin, adds the plate's lead over that copy to the first loads.
* On a steady ramp this moves the trip earlier by a fixed time, RB*C times the
* pairs' gm ratio, which cancels the chain's lag; on a slow ramp the trip level
* is left alone. The copy trails the plate by only about 20 mV, so the lead pair
* stays linear: its lead moves neither with slope nor with temperature. Its
* offset enters as the main pair's does, so it is as large.
XTAA TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XTAB TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XTAC TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XTAD TA IB VDD VDD sg13_lv_pmos w=4u l=1u
XA1A D1 INN TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XA1B D1 INN TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XA1C D1 INN TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XA2A D2 Y TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XA2B D2 Y TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XA2C D2 Y TA VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRB INN Y VSS rppd w=0.5u l=50u b=0 ; about 26 kOhm, sets the lead
XCY Y VSS cap_cmim w=10u l=10u ; about 150 fF

* second stage: 10 uA tail, offset divided by the first stage's gain. Two units, not four: the
* supply current budget with lasrc_ldo takes 10 uA from each comparator, and here it costs no
* speed (at slow_cold on VDDL the loop's comparator delay read 0.58 ns against 0.61 ns with four
* units, while three units in the third stage gave 0.93 ns)
XT2A T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT2B T2 IB VDD VDD sg13_lv_pmos w=4u l=1u
XM3 E1 D1 T2 VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; 8 um2: about 0.2 mV at the input
XM4 E2 D2 T2 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XR3 E1 VSS VSS rppd w=1u l=60u b=0 ; 16 kOhm, E near 0.08 V
XR4 E2 VSS VSS rppd w=1u l=60u b=0

* third stage: 20 uA tail into NMOS diodes with 0.5 cross-coupling
XT3A T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT3B T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT3C T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XT3D T3 IB VDD VDD sg13_lv_pmos w=4u l=1u
XM5 F1 E1 T3 VDD sg13_lv_pmos w=4u l=0.25u
XM6 F2 E2 T3 VDD sg13_lv_pmos w=4u l=0.25u
XN1 F1 F1 VSS VSS sg13_lv_nmos w=2u l=0.5u ; 1 um2 loads, their offset divided by about 20
XN2 F2 F2 VSS VSS sg13_lv_nmos w=2u l=0.5u
XN1X F1 F2 VSS VSS sg13_lv_nmos w=1u l=0.5u ; half the diode: gain without latching, and fast
XN2X F2 F1 VSS VSS sg13_lv_nmos w=1u l=0.5u

* PMOS nodes for the pull-up, copies of the F diodes
XN3 H1 F1 VSS VSS sg13_lv_nmos w=2u l=0.5u
XN4 H2 F2 VSS VSS sg13_lv_nmos w=2u l=0.5u
XP1 H1 H1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 H2 H2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1X H1 H2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; half the diode
XP2X H2 H1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* push-pull
* The chain is symmetric up to here, so a supply step moves both sides alike.
* Two F-diode copies against three H-diode widths: the diodes carry 1/1.5 of
* their branch, so the two currents are equal at balance.
XON PP F2 VSS VSS sg13_lv_nmos w=4u l=0.5u
XOP PP H1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPK PP VDD VSS VSS sg13_lv_nmos w=0.15u l=4u ; keeper: holds PP low, so OUT low, with IB off

* output inverters for the latch inputs and their wiring
XI1N Q PP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; three times the unit, to drive the larger last stage
XI1P Q PP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; three times the unit, to drive the larger last stage
XI2N OUT Q VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; drives about 90 fF: the wire and the latch at three times the unit
XI2P OUT Q VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 ; drives about 90 fF: the wire and the latch at three times the unit

* estimated wire loads, for simulation of this schematic
* Node totals from the drawn core's extraction (signoff extract, typ), coupling counted
* to ground. Every line starting with C is a wire load: `make layout` drops them from the
* view that LVS compares, and the extracted core carries its own.
CWD1 D1 VSS 55f
CWD2 D2 VSS 55f
CWE1 E1 VSS 12f
CWE2 E2 VSS 12f
CWF1 F1 VSS 7f
CWF2 F2 VSS 9f
CWH1 H1 VSS 8f
CWH2 H2 VSS 5f
CWPP PP VSS 7f
CWQ Q VSS 5f
CWY Y VSS 25f
CWT1 T1 VSS 58f
CWTA TA VSS 56f
CWT2 T2 VSS 21f
CWT3 T3 VSS 12f

.ends lasrc_cmp
