* lasrc timing loop

.subckt lasrc_loop VDD VSS EN ICH VHR IBC1 IBC2 CLK_OUT

* timing capacitor, bottom plate (MINUS) on B
XCT A B cap_cmim w=50.4u l=50.4u ; 3.80 pF: with the loop on VDDL the typical corner sits at 16 MHz at code 57 (extracted core)

* grounding switches
* Ron*W is 0.70 kOhm*um (typ) to 0.85 (slow_cold) at 1.2 V of gate drive and the off
* leakage 6.8 nA/um at fast_hot, 0.1 V below gate and bulk. On VDDL (about 1.0 V) the gate
* drive falls: at 16 um (1.2 times the 13 um that held the Ron term under 2 % of T on 1.2 V
* gates) the drawn core alone read 2.04 % at fast_hot, so 18 um keeps the Ron term under 2 % of
* T at code 57, where the fast corner's period is shortest, and the leakage (about 0.4 %) under
* 0.5 % of ICH.
XNA A NA VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4 ; product rule, see above
XNB B NB VSS VSS sg13_lv_nmos w=18u l=0.13u ng=4 ; product rule, see above

* steering switches, common gate, in a well of their own tied to ICH: without the body
* effect of a VDD well the ICH node sits 50 mV lower at ss and 100 mV at ff, which the DAC's
* cascodes keep as saturation margin at 1.08 V (the well adds its capacitance to ICH only)
XPA A PA ICH ICH sg13_lv_pmos w=8u l=0.13u ng=4 ; the DAC's assumed size, Vsg 0.4 to 0.6 V over corners
XPB B PB ICH ICH sg13_lv_pmos w=8u l=0.13u ng=4 ; the DAC's assumed size, Vsg 0.4 to 0.6 V over corners

* comparators, output falls as the plate passes VHR
XCA VDD VSS VHR A IBC1 SETB lasrc_cmp
XCB VDD VSS VHR B IBC2 RSTB lasrc_cmp

XL VDD VSS EN SETB RSTB NA NB PA PB CLK_OUT lasrc_latch

* standby: comparator bias lines to VDD, comparator outputs to VSS
XSP1 IBC1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; off while enabled
XSP2 IBC2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; off while enabled
XSIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSIP ENB EN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XSN1 SETB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; weak, only holds an idle output
XSN2 RSTB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; weak, only holds an idle output

.ends lasrc_loop
