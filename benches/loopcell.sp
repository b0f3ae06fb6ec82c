* lasrc timing loop with its real bias

* supply and enable, enable already high
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k

* real bias at the typical trim code
VREF ref0 0 0.4
RREF ref0 vref 1k
XOA vdd 0 en vfb vref vg lasrc_opamp
XVI vdd 0 en vg vfb vhr ibc1 ibc2 vbd vbdc lasrc_vi
XD vdd 0 en vbd vbdc trim0 trim1 trim2 trim3 trim4 trim5 trim6 ichc lasrc_dac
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
* zero-volt sense in the ICH line
Vich ichc ich 0

* the loop on its rail at the regulator's nominal level (2.5 x VREF), which also enables it: the
* cycle's own terms are taken here, and the oscillator benches run the loop on lasrc_ldo itself
Vddl vddl 0 1.0
XLOOP vddl 0 vddl ich vhr ibc1 ibc2 clk_out lasrc_loop

* output load: the level shifter and buffer of the top level with their own load
XOUT vdd vddl 0 en clk_out clk_vdd lasrc_out
Cload clk_vdd 0 50f
XLOAD clk_n clk_vdd vdd 0 sg13g2_inv_1

* leakage probes: replicas of the off switches at the plate voltages; a twin
* held far off carries the same capacitive current, so the difference is leakage
BPA pla 0 V=v(xloop.a)
BPB plb 0 V=v(xloop.b)
Voff goff 0 -0.4
Vpla 0 dla 0
Vplb 0 dlb 0
Vqla 0 qla 0
Vqlb 0 qlb 0
XRA dla 0 pla 0 sg13_lv_nmos w=12u l=0.13u ng=4
XRB dlb 0 plb 0 sg13_lv_nmos w=12u l=0.13u ng=4
XQA qla goff pla 0 sg13_lv_nmos w=12u l=0.13u ng=4
XQB qlb goff plb 0 sg13_lv_nmos w=12u l=0.13u ng=4
BLA lka 0 V=i(vpla)-i(vqla)
BLB lkb 0 V=i(vplb)-i(vqlb)

* settled start on VDDL (1.0 V nominal): hold released, latch reset, plate A starting its ramp (inner nets named as
* in the schematic; signoff names them as in the extraction where the loop is drawn)
.ic v(xloop.xl.t)=1.0 v(xloop.xl.q)=0 v(xloop.xl.qb)=1.0 v(xloop.a)=-0.1 v(xloop.b)=0

.option method=gear reltol=1e-4

* Each event is taken after the one before it, from 250 ns on, so that the
* measures follow one cycle whatever the start-up did.
.control
tran 0.5n 400n 0 0.2n
* the loop's nets swing over VDDL
let half = v(vddl)[0] / 2

* one cycle: A fires, B ramps and fires, A ramps and fires; a ramp is taken
* 2 ns after the switches change over, clear of the plate's step
meas tran tsa when v(xloop.setb)=$&half fall=1 td=250n
let tsa_late = tsa + 2n
meas tran tb1 when v(xloop.b)=-0.05 rise=1 td=$&tsa_late
meas tran tb2 when v(xloop.b)=0.05 rise=1 td=$&tb1
meas tran tsb when v(xloop.rstb)=$&half fall=1 td=$&tb2
meas tran tnb when v(xloop.nb)=$&half rise=1 td=$&tsb
let tsb_late = tsb + 2n
meas tran ta1 when v(xloop.a)=-0.05 rise=1 td=$&tsb_late
meas tran ta2 when v(xloop.a)=0.05 rise=1 td=$&ta1
meas tran tsa2 when v(xloop.setb)=$&half fall=1 td=$&ta2
meas tran tna when v(xloop.na)=$&half rise=1 td=$&tsa2
let tsa2_late = tsa2 + 5n

* frequency and duty over the same cycle
meas tran tr1 when v(clk_out)=$&half rise=1 td=$&tsa
meas tran tf1 when v(clk_out)=$&half fall=1 td=$&tr1
meas tran tr2 when v(clk_out)=$&half rise=1 td=$&tf1
let freq_mhz = 1e-6 / (tr2 - tr1)
let duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)

* charging current and VHR
* over one whole cycle, from A's comparator edge to its next: ICH's node steps at each
* changeover, and a window of another length weighs those steps unevenly
meas tran ich avg i(vich) from=$&tsa to=$&tsa2
meas tran vhr_avg avg v(vhr) from=$&tsa to=$&tsa2
let ich_ua = 1e6 * ich

* plate capacitance seen by the ramps
let ca_pf = 1e12 * ich * (ta2 - ta1) / 0.1
let cb_pf = 1e12 * ich * (tb2 - tb1) / 0.1

* comparator delay from the ramp's VHR crossing, extrapolated from the ramp
* because the plate dips below VHR again while the switches change over
let td_cmp_a = 1e9 * (tsa2 - ta2 - (vhr_avg - 0.05) * (ta2 - ta1) / 0.1)
let td_cmp_b = 1e9 * (tsb - tb2 - (vhr_avg - 0.05) * (tb2 - tb1) / 0.1)
let td_cmp_ns = max(td_cmp_a, td_cmp_b)

* driver delay, comparator output to the turning-on switch gate
let td_drv_ns = 1e9 * max(tna - tsa2, tnb - tsb)

* off-switch leakage at its peak, as share of ICH
meas tran lka_max max v(lka) from=250n to=350n
meas tran lkb_max max v(lkb) from=250n to=350n
let leak_pct = 100 * max(lka_max, lkb_max) / ich

* Ron of the grounded plate while the other ramps, at -50 mV
meas tran vga find v(xloop.a) at=$&tb1
meas tran vgb find v(xloop.b) at=$&ta1
let ron_ohm = max(vga, vgb) / ich
let ron_term_pct = 100 * 4 * ron_ohm * 1e-12 * ca_pf * 1e6 * freq_mhz

* injection: the released plate's start against minus the charged plate's
* undisturbed ramp at the switching instant (injection, Ron, plate sharing)
meas tran vbmin min v(xloop.b) from=$&tsa2 to=$&tsa2_late
meas tran vamin min v(xloop.a) from=$&tsb to=$&ta1
let inj_b_mv = 1000 * (vbmin + 0.05 + 0.1 * (tna - ta2) / (ta2 - ta1))
let inj_a_mv = 1000 * (vamin + 0.05 + 0.1 * (tnb - tb2) / (tb2 - tb1))
let inj_mv = (inj_a_mv + inj_b_mv) / 2

* non-overlap of the grounding switches at 0.3 V, at both changeovers
meas tran taf when v(xloop.na)=0.3 fall=1 td=$&tb2
meas tran tbr when v(xloop.nb)=0.3 rise=1 td=$&tb2
meas tran tbf when v(xloop.nb)=0.3 fall=1 td=$&ta2
meas tran tar when v(xloop.na)=0.3 rise=1 td=$&ta2
let gap_ps = 1e12 * min(tar - tbf, tbr - taf)

* model terms: each plate's driver delay, its start level as its ramp extrapolated back to
* the changeover, and its mean leakage while released
meas tran tna0 when v(xloop.na)=$&half rise=1 td=$&tsa
let td_drv_a_ns = 1e9 * (tna - tsa2)
let td_drv_b_ns = 1e9 * (tnb - tsb)
let vstart_a_mv = 1000 * (0.05 - 0.1 * (ta2 - tnb) / (ta2 - ta1))
let vstart_b_mv = 1000 * (0.05 - 0.1 * (tb2 - tna0) / (tb2 - tb1))
meas tran lka_avg avg v(lka) from=$&tnb to=$&tsa2
meas tran lkb_avg avg v(lkb) from=$&tna0 to=$&tsb
let ileak_a_na = 1e9 * lka_avg
let ileak_b_na = 1e9 * lkb_avg
let vhr_mv = 1000 * vhr_avg

print freq_mhz duty_pct ich_ua ca_pf cb_pf td_cmp_a td_cmp_b td_cmp_ns td_drv_ns
print leak_pct ron_ohm ron_term_pct inj_a_mv inj_b_mv inj_mv gap_ps
print td_drv_a_ns td_drv_b_ns vstart_a_mv vstart_b_mv ileak_a_na ileak_b_na vhr_mv
.endc

.end
