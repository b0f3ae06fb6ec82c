* lasrc top level

.subckt lasrc VDD VSS EN VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK_OUT

* V-to-I loop
* VFB on the non-inverting input, since the PMOS master inverts
Xopamp VDD VSS EN VFB VREF VG lasrc_opamp
Xvi VDD VSS EN VG VFB VHR IBC1 IBC2 VBD VBDC lasrc_vi

* trim DAC
Xdac VDD VSS EN VBD VBDC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 ICH lasrc_dac

* regulated rail for the whole timing loop, VDDL = 2.5 x VREF, and the loop's enable EN_L
* once VDDL is good
Xldo VDD VSS EN VREF VDDL EN_L lasrc_ldo

* timing loop on VDDL, its clock CLK_L at VDDL level
Xloop VDDL VSS EN_L ICH VHR IBC1 IBC2 CLK_L lasrc_loop

* level shifter and output buffer back to VDD, CLK_OUT low while EN is low
Xout VDD VDDL VSS EN CLK_L CLK_OUT lasrc_out

* estimated wire loads between blocks
Cwire_vg VG VSS 20f
Cwire_vfb VFB VSS 20f
Cwire_vhr VHR VSS 40f
Cwire_ibc1 IBC1 VSS 30f
Cwire_ibc2 IBC2 VSS 30f
Cwire_vbd VBD VSS 30f
Cwire_vbdc VBDC VSS 30f
Cwire_ich ICH VSS 40f
Cwire_clkl CLK_L VSS 10f
Cwire_enl EN_L VSS 10f
.ends
