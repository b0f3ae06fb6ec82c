* lasrc regulator for the timing loop: VDDL = 2.5 x VREF (about 1.0 V) from VDD, for the
* comparators, latch and switch drivers (about 210 uA). Error amplifier with a PMOS pair at
* VREF, a proportional-integral network on its output, a stage that drives the pass device's
* gate through a 50:1 PMOS mirror, a 50-unit rppd divider, PMOS decoupling, a soft start with a
* preset of the integrator, and a VDDL-good detector whose latch raises EN_L.

.subckt lasrc_ldo VDD VSS EN VREF VDDL EN_L

* ---- enable
XIEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- bias, two resistor-set branches
* I1 = (VDD - Vsg)/686k, about 1 uA at typical, 0.7 uA at slow_cold, 1.4 uA at fast_hot; it
* feeds the tails of the boost and the detector and part of the error amplifier's tail
XPB vpb vpb VDD VDD sg13_lv_pmos w=2u l=2u
XRB1 vpb rb1 VSS rppd w=0.5u l=270u b=0
XRB2 rb1 rb2 VSS rppd w=0.5u l=270u b=0
XRB3 rb2 rb3 VSS rppd w=0.5u l=270u b=0
XRB4 rb3 rb4 VSS rppd w=0.5u l=270u b=0
XRB5 rb4 rbl VSS rppd w=0.5u l=270u b=0
* enable switches of minimum length: in this kit a longer NMOS leaks more at fast_hot
XSB rbl EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQB vpb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* the falling enb pulls vpb down at EN, so the bias starts in nanoseconds instead of R*C
XCK vpb enb cap_cmim w=10u l=10u
* I2 = (VDD - Vsg - Vgs)/508k has the same slope against VDD as I1, so I1 - I2 is about
* Vgs/R: flat in VDD, higher at ss and cold, lower at ff and hot
XPB2 vp2 vp2 VDD VDD sg13_lv_pmos w=2u l=2u
XRC1 vp2 rc1 VSS rppd w=0.5u l=250u b=0
XRC2 rc1 rc2 VSS rppd w=0.5u l=250u b=0
XRC3 rc2 rc3 VSS rppd w=0.5u l=250u b=0
XRC4 rc3 rc4 VSS rppd w=0.5u l=250u b=0
* the switch sits above the diode, so n2t can be held at VSS in standby with no current
XSB2 rc4 EN n2t VSS sg13_lv_nmos w=1u l=0.13u
XN2 n2t n2t VSS VSS sg13_lv_nmos w=1u l=4u
XQN2 n2t enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQB2 vp2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XCK2 vp2 enb cap_cmim w=10u l=10u

* ---- soft start: the error amplifier sees VREF through 200 kOhm and 0.25 pF (about 60 ns),
* so VDDL follows a rising reference instead of overshooting; the series switch is open in
* standby, so no DC current is drawn from VREF while vrs is held at VSS
XSS1 VREF EN vrs0 VSS sg13_lv_nmos w=0.5u l=0.13u
XRSS vrs0 vrs VSS rppd w=0.5u l=392u b=0
XCSS vrs VSS cap_cmim w=13u l=13u
XQSS vrs enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- error amplifier, tail about 0.18 uA at typical
* 0.46 uA from vpb less 0.27 uA from n2t: the tail falls at fast_hot, where the loop crosses highest, and rises
* at slow_cold, where the pass device in triode leaves the loop least gain
XT tail vpb VDD VDD sg13_lv_pmos w=0.8u l=2u
XTN tail n2t VSS VSS sg13_lv_nmos w=0.3u l=4u
* PMOS pair at 0.40 V, L 1 um with bulk at the tail as in lasrc_opamp; W 4 um keeps it in weak
* inversion (gm about 2.7 uS a side), so the crossover is set by the network on n1
XA na vrs tail tail sg13_lv_pmos w=4u l=1u
XB n1 fb tail tail sg13_lv_pmos w=4u l=1u
* self-cascoded NMOS mirror (long lower device, wide upper one, gates tied): the output
* conductance falls several times without a cascode bias, and it needs only one saturation
* voltage, since n1 sits as low as 0.27 V at fast_hot; a plain L 4 um mirror left the line
* figure at 2.2 mV
XNA nab na VSS VSS sg13_lv_nmos w=0.5u l=8u
XCA na na nab VSS sg13_lv_nmos w=2u l=1u
XNB nbb na VSS VSS sg13_lv_nmos w=0.5u l=8u
XCB n1 na nbb VSS sg13_lv_nmos w=2u l=1u

* ---- proportional-integral network from n1 to the replica node nr
* 50 kOhm plus the replica's own 230 kOhm set the proportional gain (crossover 1.3 to 1.7 MHz);
* 2.9 pF puts the zero near 0.2 MHz, a decade below it
XRZ n1 nz VSS rppd w=0.5u l=98u b=0
XCZ nz nr cap_cmim w=44u l=44u
* CZ is held at 0 V in standby, and stays shorted while VDDL starts and is not yet good, but at
* most for the window below (about 0.15 us), so the integrator cannot wind up during the ramp
* and cannot be held off if VDDL never reaches the good level on the preset alone
XSZ nz enb nr VSS sg13_lv_nmos w=0.5u l=0.13u
XSZA nz qb nzb VSS sg13_lv_nmos w=0.5u l=0.13u
XSZB nzb win nr VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- replica of one stage-2 unit: with CZ at 0 V it presets n1 to the gate voltage that gives
* the hold load, so VDDL comes up on the preset and the integrator only trims it
* replica current 1.065 x I1 less 1.05 x I2, about 0.26 uA, one twelfth of stage 2 at the hold
* load through the 70:1 mirror (0.7 times the 0.37 uA it had at 50:1, with both sources scaled so
* that it keeps their flatness in VDD; at 0.37 uA the start overshot to 1.17 V at fast_hot)
XPR nr vpb VDD VDD sg13_lv_pmos w=2.13u l=2u
XN2C nr n2t VSS VSS sg13_lv_nmos w=1.05u l=4u
* cascoded like stage 2, so that both units see the same drain voltage (DIBL); one twelfth of
* its width
XRPC nr vpb rd VSS sg13_lv_nmos w=1u l=0.5u
XR rd nr sr VSS sg13_lv_nmos w=0.3u l=2u
XRR sr srg VSS rppd w=0.5u l=196u b=0
XSRG srg EN VSS VSS sg13_lv_nmos w=0.33u l=0.13u

* ---- stage 2: twelve units of W 0.3/L 2 with 100 kOhm each, about 0.26 uA a unit at the hold
* load; the degeneration sets its transconductance (about 60 uS) and the small units keep the
* gate capacitance on n1 low
XSC pgd vpb sd VSS sg13_lv_nmos w=12u l=0.5u
XS1 sd n1 s1 VSS sg13_lv_nmos w=0.3u l=2u
XRS1 s1 s2g VSS rppd w=0.5u l=196u b=0
XS2 sd n1 s2 VSS sg13_lv_nmos w=0.3u l=2u
XRS2 s2 s2g VSS rppd w=0.5u l=196u b=0
XS3 sd n1 s3 VSS sg13_lv_nmos w=0.3u l=2u
XRS3 s3 s2g VSS rppd w=0.5u l=196u b=0
XS4 sd n1 s4 VSS sg13_lv_nmos w=0.3u l=2u
XRS4 s4 s2g VSS rppd w=0.5u l=196u b=0
XS5 sd n1 s5 VSS sg13_lv_nmos w=0.3u l=2u
XRS5 s5 s2g VSS rppd w=0.5u l=196u b=0
XS6 sd n1 s6 VSS sg13_lv_nmos w=0.3u l=2u
XRS6 s6 s2g VSS rppd w=0.5u l=196u b=0
XS7 sd n1 s7 VSS sg13_lv_nmos w=0.3u l=2u
XRS7 s7 s2g VSS rppd w=0.5u l=196u b=0
XS8 sd n1 s8 VSS sg13_lv_nmos w=0.3u l=2u
XRS8 s8 s2g VSS rppd w=0.5u l=196u b=0
XS9 sd n1 s9 VSS sg13_lv_nmos w=0.3u l=2u
XRS9 s9 s2g VSS rppd w=0.5u l=196u b=0
XS10 sd n1 s10 VSS sg13_lv_nmos w=0.3u l=2u
XRS10 s10 s2g VSS rppd w=0.5u l=196u b=0
XS11 sd n1 s11 VSS sg13_lv_nmos w=0.3u l=2u
XRS11 s11 s2g VSS rppd w=0.5u l=196u b=0
XS12 sd n1 s12 VSS sg13_lv_nmos w=0.3u l=2u
XRS12 s12 s2g VSS rppd w=0.5u l=196u b=0
* cuts the path pgd - XSC - units in standby (about 20 nA at fast_hot otherwise)
XS2G s2g EN VSS VSS sg13_lv_nmos w=4u l=0.13u

* ---- pass device and its diode, 70:1
* W 350/L 0.5: with 72 pF to charge, W 250 (50:1) left VDDL good 0.35 us after EN at slow_cold,
* its gate already at 0.52 V from a 1.08 V supply; 350 brings it to 0.29 us. vdss does not fall
* below about 87 mV at -40 C at any width, so at 80 mV of dropout it cannot be saturated there
* (-34 mV); L 0.5 keeps its off current at fast_hot near 0.1 uA
XD pgd pgd VDD VDD sg13_lv_pmos w=5u l=0.5u
* 0 V: the loop's single point (every path meets at the pass gate), opened by the ldo bench
VLG pg pgd 0
XP VDDL pg VDD VDD sg13_lv_pmos w=350u l=0.5u ng=70

* ---- start boost: while VDDL is below about 0.6 V (tbst = 0.56 VDDL against VREF, with the
* VREF side 8 times wider) a further 0.5 uA goes into n1; its output is cut once VDDL is good
XTB tb vpb VDD VDD sg13_lv_pmos w=1u l=2u
XBB bo tbst tb VDD sg13_lv_pmos w=2u l=1u
XBR VSS VREF tb VDD sg13_lv_pmos w=16u l=1u
XBSW bo qb n1 VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- divider, 50 units of 9.9 kOhm (495 kOhm, 2 uA): fb at 20/50 (VDDL = 2.5 VREF), tdet at
* 21/50 (good from 95.2% of the final VDDL), tbst at 28/50
XRD50 VDDL dv49 VSS rppd w=0.5u l=19.2u b=0
XRD49 dv49 dv48 VSS rppd w=0.5u l=19.2u b=0
XRD48 dv48 dv47 VSS rppd w=0.5u l=19.2u b=0
XRD47 dv47 dv46 VSS rppd w=0.5u l=19.2u b=0
XRD46 dv46 dv45 VSS rppd w=0.5u l=19.2u b=0
XRD45 dv45 dv44 VSS rppd w=0.5u l=19.2u b=0
XRD44 dv44 dv43 VSS rppd w=0.5u l=19.2u b=0
XRD43 dv43 dv42 VSS rppd w=0.5u l=19.2u b=0
XRD42 dv42 dv41 VSS rppd w=0.5u l=19.2u b=0
XRD41 dv41 dv40 VSS rppd w=0.5u l=19.2u b=0
XRD40 dv40 dv39 VSS rppd w=0.5u l=19.2u b=0
XRD39 dv39 dv38 VSS rppd w=0.5u l=19.2u b=0
XRD38 dv38 dv37 VSS rppd w=0.5u l=19.2u b=0
XRD37 dv37 dv36 VSS rppd w=0.5u l=19.2u b=0
XRD36 dv36 dv35 VSS rppd w=0.5u l=19.2u b=0
XRD35 dv35 dv34 VSS rppd w=0.5u l=19.2u b=0
XRD34 dv34 dv33 VSS rppd w=0.5u l=19.2u b=0
XRD33 dv33 dv32 VSS rppd w=0.5u l=19.2u b=0
XRD32 dv32 dv31 VSS rppd w=0.5u l=19.2u b=0
XRD31 dv31 dv30 VSS rppd w=0.5u l=19.2u b=0
XRD30 dv30 dv29 VSS rppd w=0.5u l=19.2u b=0
XRD29 dv29 tbst VSS rppd w=0.5u l=19.2u b=0
XRD28 tbst dv27 VSS rppd w=0.5u l=19.2u b=0
XRD27 dv27 dv26 VSS rppd w=0.5u l=19.2u b=0
XRD26 dv26 dv25 VSS rppd w=0.5u l=19.2u b=0
XRD25 dv25 dv24 VSS rppd w=0.5u l=19.2u b=0
XRD24 dv24 dv23 VSS rppd w=0.5u l=19.2u b=0
XRD23 dv23 dv22 VSS rppd w=0.5u l=19.2u b=0
XRD22 dv22 tdet VSS rppd w=0.5u l=19.2u b=0
XRD21 tdet fb VSS rppd w=0.5u l=19.2u b=0
XRD20 fb dv19 VSS rppd w=0.5u l=19.2u b=0
XRD19 dv19 dv18 VSS rppd w=0.5u l=19.2u b=0
XRD18 dv18 dv17 VSS rppd w=0.5u l=19.2u b=0
XRD17 dv17 dv16 VSS rppd w=0.5u l=19.2u b=0
XRD16 dv16 dv15 VSS rppd w=0.5u l=19.2u b=0
XRD15 dv15 dv14 VSS rppd w=0.5u l=19.2u b=0
XRD14 dv14 dv13 VSS rppd w=0.5u l=19.2u b=0
XRD13 dv13 dv12 VSS rppd w=0.5u l=19.2u b=0
XRD12 dv12 dv11 VSS rppd w=0.5u l=19.2u b=0
XRD11 dv11 dv10 VSS rppd w=0.5u l=19.2u b=0
XRD10 dv10 dv9 VSS rppd w=0.5u l=19.2u b=0
XRD09 dv9 dv8 VSS rppd w=0.5u l=19.2u b=0
XRD08 dv8 dv7 VSS rppd w=0.5u l=19.2u b=0
XRD07 dv7 dv6 VSS rppd w=0.5u l=19.2u b=0
XRD06 dv6 dv5 VSS rppd w=0.5u l=19.2u b=0
XRD05 dv5 dv4 VSS rppd w=0.5u l=19.2u b=0
XRD04 dv4 dv3 VSS rppd w=0.5u l=19.2u b=0
XRD03 dv3 dv2 VSS rppd w=0.5u l=19.2u b=0
XRD02 dv2 dv1 VSS rppd w=0.5u l=19.2u b=0
XRD01 dv1 VSS VSS rppd w=0.5u l=19.2u b=0
* the divider as a compensated probe: 0.38 pF over 0.60 pF plus fb's own capacitance, slightly
* more than the 30:20 resistor ratio asks; without it fb lags VDDL by about 20 ns (5 to 10
* degrees at the crossover, and about 0.1 V of start overshoot); a larger top cap makes tdet lead
* VDDL and EN_L rise early
XCDT VDDL fb cap_cmim w=16u l=16u
XCDB fb VSS cap_cmim w=20u l=20u

* ---- decoupling, 72 pF: PMOS capacitors (gate on VSS, source, drain and n-well on VDDL) at the
* kit's decap cell length class; the same 12 fF/um2 as NMOS with gate on VDDL but about a sixth
* of its gate leakage at fast_hot (0.9 against 5 uA). The loop's edges take about 0.65 pC from
* VDDL a half period (a 16 mV drop on 40 pF in the oscillator's run at fast_hot), so 72 pF keeps
* the ldo deck's dip under 9 mV
XC1 VDDL VSS VDDL VDDL sg13_lv_pmos w=830u l=4u ng=83
XC2 VDDL VSS VDDL VDDL sg13_lv_pmos w=660u l=4u ng=66

* ---- VDDL-good detector: tdet (21/50 of VDDL) against VREF, 0.5 uA tail, always on so that the
* operating point with VDDL up has the latch set and no other state
XTD td vpb VDD VDD sg13_lv_pmos w=1u l=2u
XDA dout VREF td td sg13_lv_pmos w=2u l=1u
XDB dm tdet td td sg13_lv_pmos w=2u l=1u
XDM dm dm VSS VSS sg13_lv_nmos w=1u l=2u
XDO dout dm VSS VSS sg13_lv_nmos w=1u l=2u
* second stage against a 0.25 uA load; minimum length for its off current in standby
XD2 d2 dout VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD2P d2 vpb VDD VDD sg13_lv_pmos w=0.5u l=2u
XTRP trip d2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XTRN trip d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* latch on VDD, reset by EN low: good = NOR(enb, qb), qb = NOR(trip, good)
XL1P1 l1 enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XL1P2 good qb l1 VDD sg13_lv_pmos w=1u l=0.13u
XL1N1 good enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL1N2 good qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL2P1 l2 trip VDD VDD sg13_lv_pmos w=1u l=0.13u
XL2P2 qb good l2 VDD sg13_lv_pmos w=1u l=0.13u
XL2N1 qb trip VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL2N2 qb good VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* EN_L at VDDL level: an inverter on VDDL; a VDD-level high on qb keeps its PMOS off
XELP EN_L qb VDDL VDDL sg13_lv_pmos w=2u l=0.13u
XELN EN_L qb VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- window for the integrator's hold: win = EN and not tw; tw is a 0.38 pF MIM capacitor
* (a MOS gate would leak in standby and has no capacitance near 0 V) charged by a 1.5 uA bias
* copy, which stops drawing once tw is at VDD; about 0.15 us. Shorter raises the start
* overshoot; longer leaves a die whose preset falls short of the good level waiting (one of
* eight mismatch seeds at typ took 0.40 us with 2 um, 0.22 us with 3 um)
XPTW tw vpb VDD VDD sg13_lv_pmos w=3u l=2u
XCTW tw VSS cap_cmim w=16u l=16u
XQTW tw enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XWP1 w1 enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XWP2 win tw w1 VDD sg13_lv_pmos w=1u l=0.13u
XWN1 win enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XWN2 win tw VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- power-down: pass gate at VDD, VDDL and the amplifier, replica and detector nodes at VSS
XQPG pgd EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* 2 um: empties 40 pF from 1 V in tens of ns and holds VDDL at VSS against the pass's leakage
XQVL VDDL enb VSS VSS sg13_lv_nmos w=2u l=0.13u
XQN1 n1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQNR nr enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQDO dout enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQD2 d2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

.ends lasrc_ldo
