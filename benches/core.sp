* lasrc timing loop alone with kit-mirror bias

* supply and enable, enable already high
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k

* reference current, about 20 uA, from an rppd into an NMOS diode
XRB vdd nref 0 rppd w=1u l=165u
XN0 nref nref 0 0 sg13_lv_nmos w=2u l=1u m=2

* comparator bias sinks, 5 uA each, as lasrc_vi's (a quarter of the reference's width); at 10 uA
* the comparators on a 1.0 V rail stuck low at fast_hot
XN1 ibc1 nref 0 0 sg13_lv_nmos w=1u l=1u
XN2 ibc2 nref 0 0 sg13_lv_nmos w=1u l=1u

* VHR from an rppd divider, 0.1 V at 1.2 V
XR1 vdd vhr 0 rppd w=1u l=211u
XR2 vhr 0 0 rppd w=1u l=19.2u

* ICH from a PMOS mirror at 1.375 of the reference
XN3 pref nref 0 0 sg13_lv_nmos w=2u l=1u m=2
XP0 pref pref vdd vdd sg13_lv_pmos w=4u l=1u m=8
XP2 ichc pref vdd vdd sg13_lv_pmos w=4u l=1u m=11
Vich ichc ich 0

* the loop's rail: in the macro lasrc_ldo regulates it to 2.5 x VREF; here a source at that
* nominal level, which also enables the loop
Vddl vddl 0 1.0
XLOOP vddl 0 vddl ich vhr ibc1 ibc2 clk_out lasrc_loop

* output load: about what lasrc_out's input and its wire present
Cload clk_out 0 10f
XLOAD clk_n clk_out vddl 0 sg13g2_inv_1

* settled start: hold released, latch reset, plate A starting its ramp (inner nets named as
* in the schematic; signoff names them as in the extraction where the loop is drawn)
.ic v(xloop.xl.t)=1.0 v(xloop.xl.q)=0 v(xloop.xl.qb)=1.0 v(xloop.a)=-0.1 v(xloop.b)=0

.option method=gear reltol=1e-4

.control
tran 0.5n 700n 0 0.2n
let half = v(vddl)[0] / 2

* one cycle after 250 ns: B ramps and fires, then A ramps
meas tran tsa when v(xloop.setb)=$&half fall=1 td=250n
let tsa_late = tsa + 2n
meas tran tb1 when v(xloop.b)=-0.05 rise=1 td=$&tsa_late
meas tran tsb when v(xloop.rstb)=$&half fall=1 td=$&tb1
let tsb_late = tsb + 2n
meas tran ta1 when v(xloop.a)=-0.05 rise=1 td=$&tsb_late
meas tran ta2 when v(xloop.a)=0.05 rise=1 td=$&ta1

* period over the same cycle
meas tran tr1 when v(clk_out)=$&half rise=1 td=$&tsa
meas tran tr2 when v(clk_out)=$&half rise=2 td=$&tsa
let freq_mhz = 1e-6 / (tr2 - tr1)

* charging current and the plate capacitance that the ramp sees
meas tran ich avg i(vich) from=250n to=450n
let ich_ua = 1e6 * ich
let ca_pf = 1e12 * ich * (ta2 - ta1) / 0.1

* Ron of the grounded plate while the other ramps, at -50 mV
meas tran vga find v(xloop.a) at=$&tb1
meas tran vgb find v(xloop.b) at=$&ta1
let ron_ohm = max(vga, vgb) / ich
let ron_term_pct = 100 * 4 * ron_ohm * 1e-12 * ca_pf * 1e6 * freq_mhz

print freq_mhz ich_ua ca_pf ron_ohm ron_term_pct
.endc

.end
