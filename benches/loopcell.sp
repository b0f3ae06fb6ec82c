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

XLOOP vdd 0 en ich vhr ibc1 ibc2 clk_out lasrc_loop

* output load
Cload clk_out 0 50f
XLOAD clk_n clk_out vdd 0 sg13g2_inv_1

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

* settled start: hold released, latch reset, plate A starting its ramp
.ic v(xloop.xl.t)={vdd} v(xloop.xl.q)=0 v(xloop.xl.qb)={vdd} v(xloop.a)=-0.1 v(xloop.b)=0

.option method=gear reltol=1e-4
.tran 0.5n 400n 0 0.2n

* frequency and duty from late edges
.meas tran tr4 when v(clk_out)='vdd/2' rise=4
.meas tran tr5 when v(clk_out)='vdd/2' rise=5
.meas tran tf4 when v(clk_out)='vdd/2' fall=4
.meas tran freq_mhz param='1e-6/(tr5-tr4)'
.meas tran duty_pct param='100*(tf4-tr4)/(tr5-tr4)'

* charging current and VHR
.meas tran ich avg i(vich) from=250n to=350n
.meas tran ich_ua param='1e6*ich'
.meas tran vhr_avg avg v(vhr) from=250n to=350n

* plate ramps, slope between -50 and +50 mV
.meas tran ta1 when v(xloop.a)=-0.05 rise=4
.meas tran ta2 when v(xloop.a)=0.05 rise=4
.meas tran tb1 when v(xloop.b)=-0.05 rise=4
.meas tran tb2 when v(xloop.b)=0.05 rise=4
.meas tran ca_pf param='1e12*ich*(ta2-ta1)/0.1'
.meas tran cb_pf param='1e12*ich*(tb2-tb1)/0.1'

* switching instants, comparator outputs and switch gates at VDD/2
.meas tran tsa when v(xloop.setb)='vdd/2' fall=4
.meas tran tna when v(xloop.na)='vdd/2' rise=4
.meas tran tsb when v(xloop.rstb)='vdd/2' fall=4
.meas tran tnb when v(xloop.nb)='vdd/2' rise=4

* comparator delay from the ramp's VHR crossing, extrapolated from the ramp
* because the plate dips below VHR again while the switches change over
.meas tran td_cmp_a param='1e9*(tsa-ta2-(vhr_avg-0.05)*(ta2-ta1)/0.1)'
.meas tran td_cmp_b param='1e9*(tsb-tb2-(vhr_avg-0.05)*(tb2-tb1)/0.1)'
.meas tran td_cmp_ns param='max(td_cmp_a,td_cmp_b)'

* driver delay, comparator output to the turning-on switch gate
.meas tran td_drv_ns param='1e9*max(tna-tsa,tnb-tsb)'

* off-switch leakage at its peak, as share of ICH
.meas tran lka_max max v(lka) from=250n to=350n
.meas tran lkb_max max v(lkb) from=250n to=350n
.meas tran leak_pct param='100*max(lka_max,lkb_max)/ich'

* Ron of the grounded plate while the other ramps (at -50 mV, clear of switching dips)
.meas tran vga find v(xloop.a) when v(xloop.b)=-0.05 rise=4
.meas tran vgb find v(xloop.b) when v(xloop.a)=-0.05 rise=4
.meas tran ron_ohm param='max(vga,vgb)/ich'
.meas tran ron_term_pct param='100*4*ron_ohm*1e-12*ca_pf*1e6*freq_mhz'

* injection: the released plate's start against minus the charged plate's
* undisturbed ramp at the switching instant (injection, Ron, bottom-plate sharing)
.meas tran vamin min v(xloop.a) from=250n to=350n
.meas tran vbmin min v(xloop.b) from=250n to=350n
.meas tran inj_b_mv param='1000*(vbmin+0.05+0.1*(tna-ta2)/(ta2-ta1))'
.meas tran inj_a_mv param='1000*(vamin+0.05+0.1*(tnb-tb2)/(tb2-tb1))'
.meas tran inj_mv param='(inj_a_mv+inj_b_mv)/2'

* non-overlap of the grounding switches at 0.3 V
.meas tran tbf when v(xloop.nb)=0.3 fall=4
.meas tran tar when v(xloop.na)=0.3 rise=4
.meas tran taf when v(xloop.na)=0.3 fall=4
.meas tran tbr when v(xloop.nb)=0.3 rise=4
.meas tran gap_ps param='1e12*min(tar-tbf,tbr-taf)'

.end
