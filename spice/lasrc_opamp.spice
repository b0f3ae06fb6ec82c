* lasrc op-amp

.subckt lasrc_opamp VDD VSS EN INP INN OUT

* bias, 5 uA at typical: (VDD - Vsg) over 140 kOhm
XPB vpb vpb VDD VDD sg13_lv_pmos w=4u l=1u
XRB vpb rbl VSS rppd w=0.5u l=270u b=0
XSB rbl EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* tail, 10 uA; W/L 8 keeps Vdsat near 0.1 V for 0.17 V of headroom at slow_cold
XP5 tail vpb VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* input pair, L 1 um, wide and with bulk at the tail so that the tail node stays
* below 0.92 V at slow_cold with the inputs at 0.40 V
XP1 na INN tail tail sg13_lv_pmos w=20u l=1u ng=4
XP2 n1 INP tail tail sg13_lv_pmos w=20u l=1u ng=4

* mirror load
XN3 na na nsrc VSS sg13_lv_nmos w=1.5u l=1u
XN4 n1 na nsrc VSS sg13_lv_nmos w=1.5u l=1u
XSL nsrc EN VSS VSS sg13_lv_nmos w=4u l=0.13u

* second stage, 10 uA; XN6 is twice the load device at twice its current
* OUT (VG) sits one master Vsg below VDD, so XN6 alone saw its Vds follow the supply; n1 and
* with it the offset moved 0.26 to 0.29 mV over 1.08 to 1.32 V, 0.07% of Iref. XN6C holds XN6's
* drain within 5 to 21 mV over that range; its gate is the tail (VREF plus the pair's Vsg), which
* does not follow VDD and needs no bias branch. At 1.08 V it keeps only 0.06 to 0.16 V of Vds,
* enough in weak inversion. W3/L1 as XN6: at W1.5 it slowed VG's first pull-down and with it the
* bias chain's start-up at slow_cold.
XN6C OUT tail n6d VSS sg13_lv_nmos w=3u l=1u
XN6 n6d n1 n6s VSS sg13_lv_nmos w=3u l=1u
XS6 n6s EN VSS VSS sg13_lv_nmos w=4u l=0.13u
XP7 OUT vpb VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* Miller compensation, 3.45 pF and about 13 kOhm: the V-to-I stage adds a gain of
* about 4 inside the loop, so Cc sets about 10 MHz of loop crossover. Above the zero the gain is
* gm1 x RZ times that stage's: with 2.4 pF and 16 kOhm the loop crossed at 43 MHz with 38.8
* degrees at the ff_cold_high crossing (60 to 68 at the three corners); a larger Cc alone left
* that crossover (41 to 46 degrees at 3.1 to 4.5 pF), 3.45 pF with 11 kOhm lost the fast_hot
* corner (45.0 degrees); 3.45 pF with 13 kOhm gives 60.7 to 77.5 degrees at the corners and
* 49.4 to 74.1 at the crossings (loop bench).
XCC n1 ncz cap_cmim w=48u l=48u
XRZ ncz OUT VSS rppd w=0.5u l=24u b=0

* power-down
* n1 is held at VDD, not VSS, so that Cc starts near its operating voltage
XQ1 vpb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQ2 OUT EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XQ3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

.ends lasrc_opamp
