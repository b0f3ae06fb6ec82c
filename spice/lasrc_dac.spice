* lasrc trim DAC
* typed out by spice/gen_lasrc_dac.py: change the script, not this file

.subckt lasrc_dac VDD VSS EN VBD VBDC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ICH

* enable
XIEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* base, 180 units
* 120 fingers of W2/L4, as in the DAC master: 1.5 units a finger
* at the units' density with 1/9 of their gate. Fingers, not m=, so that the
* width error is not one draw shared by the whole base.
XB db VBD VDD VDD sg13_lv_pmos w=240u l=4u ng=120
XBC sb VBDC db VDD sg13_lv_pmos w=360u l=0.5u ng=40
* always-on steering switch, so the base stack sees about the drop of a bit
XBS ICH enb sb VDD sg13_lv_pmos w=64u l=0.13u ng=8

* bits: one W4/L12 instance per unit, so each draws its own width and
* threshold error (sigma(I)/I about 0.56%); cascodes 2 um/L0.5 per unit;
* steering switches 0.5 um per unit, ohmic

* bit 0, 1 unit
XU0_0 d0 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC0 s0 VBDC d0 VDD sg13_lv_pmos w=2u l=0.5u
XS0 ICH on0 s0 VDD sg13_lv_pmos w=0.5u l=0.13u
XT0 dump off0 s0 VDD sg13_lv_pmos w=0.5u l=0.13u
XA0P on0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA0N on0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB0P off0 on0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB0N off0 on0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 1, 2 units
XU1_0 d1 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU1_1 d1 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC1 s1 VBDC d1 VDD sg13_lv_pmos w=4u l=0.5u
XS1 ICH on1 s1 VDD sg13_lv_pmos w=1u l=0.13u
XT1 dump off1 s1 VDD sg13_lv_pmos w=1u l=0.13u
XA1P on1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA1N on1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P off1 on1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1N off1 on1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 2, 4 units
XU2_0 d2 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU2_1 d2 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU2_2 d2 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU2_3 d2 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC2 s2 VBDC d2 VDD sg13_lv_pmos w=8u l=0.5u
XS2 ICH on2 s2 VDD sg13_lv_pmos w=2u l=0.13u
XT2 dump off2 s2 VDD sg13_lv_pmos w=2u l=0.13u
XA2P on2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA2N on2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB2P off2 on2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2N off2 on2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 3, 8 units
XU3_0 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_1 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_2 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_3 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_4 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_5 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_6 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU3_7 d3 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC3 s3 VBDC d3 VDD sg13_lv_pmos w=16u l=0.5u ng=2
XS3 ICH on3 s3 VDD sg13_lv_pmos w=4u l=0.13u
XT3 dump off3 s3 VDD sg13_lv_pmos w=4u l=0.13u
XA3P on3 TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA3N on3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB3P off3 on3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB3N off3 on3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 4, 16 units
XU4_0 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_1 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_2 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_3 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_4 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_5 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_6 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_7 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_8 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_9 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_10 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_11 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_12 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_13 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_14 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU4_15 d4 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC4 s4 VBDC d4 VDD sg13_lv_pmos w=32u l=0.5u ng=4
XS4 ICH on4 s4 VDD sg13_lv_pmos w=8u l=0.13u
XT4 dump off4 s4 VDD sg13_lv_pmos w=8u l=0.13u
XA4P on4 TRIM4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA4N on4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB4P off4 on4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB4N off4 on4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 5, 32 units
XU5_0 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_1 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_2 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_3 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_4 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_5 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_6 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_7 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_8 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_9 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_10 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_11 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_12 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_13 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_14 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_15 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_16 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_17 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_18 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_19 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_20 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_21 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_22 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_23 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_24 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_25 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_26 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_27 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_28 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_29 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_30 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU5_31 d5 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC5 s5 VBDC d5 VDD sg13_lv_pmos w=64u l=0.5u ng=8
XS5 ICH on5 s5 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XT5 dump off5 s5 VDD sg13_lv_pmos w=16u l=0.13u ng=2
XA5P on5 TRIM5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA5N on5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB5P off5 on5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB5N off5 on5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 6, 64 units
XU6_0 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_1 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_2 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_3 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_4 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_5 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_6 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_7 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_8 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_9 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_10 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_11 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_12 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_13 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_14 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_15 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_16 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_17 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_18 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_19 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_20 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_21 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_22 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_23 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_24 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_25 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_26 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_27 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_28 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_29 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_30 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_31 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_32 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_33 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_34 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_35 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_36 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_37 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_38 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_39 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_40 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_41 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_42 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_43 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_44 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_45 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_46 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_47 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_48 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_49 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_50 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_51 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_52 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_53 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_54 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_55 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_56 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_57 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_58 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_59 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_60 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_61 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_62 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XU6_63 d6 VBD VDD VDD sg13_lv_pmos w=4u l=12u
XC6 s6 VBDC d6 VDD sg13_lv_pmos w=128u l=0.5u ng=15
XS6 ICH on6 s6 VDD sg13_lv_pmos w=32u l=0.13u ng=4
XT6 dump off6 s6 VDD sg13_lv_pmos w=32u l=0.13u ng=4
XA6P on6 TRIM6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XA6N on6 TRIM6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB6P off6 on6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB6N off6 on6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* dump, a PA replica to VSS, its bulk on its source as the loop's PA: a dumped bit's
* cascode stays saturated and sees the drain voltage of a steered one
XDP VSS VSS dump dump sg13_lv_pmos w=4u l=0.13u

* power-down: output, dump and every branch node to VSS
XQI ICH enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD dump enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQDB db enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQSB sb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD0 d0 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS0 s0 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD1 d1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS1 s1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD2 d2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS2 s2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD3 d3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS3 s3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD4 d4 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS4 s4 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD5 d5 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS5 s5 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQD6 d6 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQS6 s6 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire estimates
CWBD VBD VSS 300f
CWBC VBDC VSS 150f
CWCH ICH VSS 100f
CWDP dump VSS 100f

.ends lasrc_dac
