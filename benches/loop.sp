* lasrc V-to-I loop gain and step

* supply and enable
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k

* reference through its source resistance, 10 mV step for the transient
VREF ref0 0 dc 0.4 pulse(0.4 0.41 100n 1n 1n 1 2)
RREF ref0 vref 1k

* op-amp, its output broken at VG by Tian's double injection
XOA vdd 0 en vfb vref vgo lasrc_opamp
VINJ vg vgo dc 0 ac 0
IINJ 0 vgo dc 0 ac 0

* V-to-I with its loads
XVI vdd 0 en vg vfb vhr ibc1 ibc2 vbd vbdc lasrc_vi
XD vdd 0 en vbd vbdc trim0 trim1 trim2 trim3 trim4 trim5 trim6 ich lasrc_dac
VT0 tv0 0 {typ_bit0*vdd}
RT0 tv0 trim0 1k
VT1 tv1 0 {typ_bit1*vdd}
RT1 tv1 trim1 1k
VT2 tv2 0 {typ_bit2*vdd}
RT2 tv2 trim2 1k
VT3 tv3 0 {typ_bit3*vdd}
RT3 tv3 trim3 1k
VT4 tv4 0 {typ_bit4*vdd}
RT4 tv4 trim4 1k
VT5 tv5 0 {typ_bit5*vdd}
RT5 tv5 trim5 1k
VT6 tv6 0 {typ_bit6*vdd}
RT6 tv6 trim6 1k
* comparator bias inputs, a diode-connected PMOS each, on the loop's rail VDDL
* (1.0 V, the regulated rail's nominal level, whatever the supply)
Vddl vddl 0 1.0
XL1 ibc1 ibc1 vddl vddl sg13_lv_pmos w=4u l=1u
XL2 ibc2 ibc2 vddl vddl sg13_lv_pmos w=4u l=1u
XPA pd 0 ich ich sg13_lv_pmos w=8u l=0.13u ng=4
VPD pd 0 0

.control
* voltage injection: Tv = -V(vgo)/V(vg)
alter @VINJ[acmag] = 1
alter @IINJ[acmag] = 0
ac dec 40 1k 10g
let tv = -v(vgo) / v(vg)

* current injection: Ti = I(into op-amp output) / I(into VG loads)
alter @VINJ[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 40 1k 10g
let ix = -i(vinj)
let ti = (1 - ix) / ix

* Middlebrook's combination
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = abs(t)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_hz when tmag = 1 fall = 1
meas ac ph_fc find tph at = fc_hz
let pm_deg = 180 + ph_fc
let dc_gain_db = tdb[0]
print dc_gain_db
print fc_hz
print pm_deg

* step on VREF
alter @VINJ[acmag] = 0
alter @IINJ[acmag] = 0
tran 0.5n 600n
meas tran v0 avg v(vfb) from = 60n to = 95n
meas tran v1 avg v(vfb) from = 550n to = 600n
meas tran vmax max v(vfb) from = 100n to = 600n
let overshoot_pct = 100 * (vmax - v1) / (v1 - v0)
print overshoot_pct
.endc

.end
