* lasrc_ldo: loop gain, line, edge dip, start and standby of the regulator under the timing loop

* ---- the load: a copy of the timing loop's supply current on VDDL, from the whole oscillator's
* runs on the extracted core (osc bench, the held run that finds the running load)
* ihold: the two comparators' static current, drawn from the loop's enable on (hold load)
.param ihold = 200u
* idrv: what the loop draws above that while it runs (running load ihold + idrv): 25 uA at typ,
* 22 at slow_cold, 37 at fast_hot
.param idrv = 25u
* qedge: the charge of one half period's driver edges, which come within a few ns: about 0.65 pC
* at fast_hot, the largest (VDDL fell 16 mV on 40 pF at each edge)
.param qedge = 0.65p
* thalf: the half period at 16 MHz; tedge: the width of the edge current (0.2 ns flat top
* and 0.1 ns ramps, so its charge is qedge)
.param thalf = 31.25n
.param tedge = 0.4n

* supply, and enable through 1 kOhm (ENC = 1 holds EN at VDD; the start run steps it)
VDD vdd 0 {vdd}
VENC enc 0 dc 1
BEN en0 0 V = v(vdd) * v(enc)
REN en0 en 1k

* reference through its source resistance
VREF ref0 0 dc 0.4
RREF ref0 vref 1k

XLDO vdd 0 en vref vddl en_l lasrc_ldo
* the loop's enable input
CENL en_l 0 20f

* the load, through an ammeter, so that the block's own current is I(VDD) less I(VLD)
VLD vddl vld 0
* hold: a sink that saturates above about 0.15 V, as the comparators' bias sinks do, so that
* it can be present from rest
BHOLD vld 0 I = {ihold} * (1 - exp(-max(v(vld), 0) / 0.05))
* running: the drivers' average, on with RUN = 1
VRUN run 0 dc 0
BRUN vld 0 I = {idrv} * v(run)
* edges: one burst of qedge every half period, on with EDG = 1, which also takes their
* average out of the DC part so that the running average stays ihold + idrv
VEDG edg 0 dc 0
VESH esh 0 dc 0 pulse(0 1 50n 0.1n 0.1n {tedge - 0.2n} {thalf})
BEDGE vld 0 I = {qedge / (tedge - 0.1n)} * v(esh) * v(edg)
BEDC vld 0 I = -{qedge / thalf} * v(edg)

* Tian's double injection at the pass device's gate: VLG (0 V) inside the cell separates the
* gate from its diode, where every path of the loop meets; the current goes in on the diode side
IINJ 0 xldo.pgd dc 0 ac 0

.control
set noaskquit

* ---- DC at the corner's supply and the running load
alter VRUN dc = 1
op
let vddl_v = v(vddl)
* everything the block draws besides the load: amplifier, bias, divider, detector, stage 2 and
* the decoupling's gate leakage
let own_ua = 1e6 * (-i(vdd) - i(vld))
* pass device: |Vds| - |Vdsat| from the device's own vdss
let sat_mv = 1000 * (v(vdd) - v(vddl) - @n.xldo.xp.nsg13_lv_pmos[vdss])
print vddl_v
print own_ua
print sat_mv

* ---- loop gain by double injection, at the hold load and then at the running load
foreach run 0 1
  alter VRUN dc = $run
  alter @v.xldo.vlg[acmag] = 1
  alter @IINJ[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(xldo.pgd) / v(xldo.pg)
  set tvp = $curplot
  alter @v.xldo.vlg[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 40 1k 1g
  let ix = -i(v.xldo.vlg)
  let ti = (1 - ix) / ix
  let t = ({$tvp}.tv * ti - 1) / ({$tvp}.tv + ti + 2)
  let tmag = abs(t)
  let tph = 180 / pi * cph(t)
  meas ac fc_hz when tmag = 1 fall = 1
  meas ac ph_fc find tph at = fc_hz
  let pm_deg = 180 + ph_fc
  print pm_deg
  alter @v.xldo.vlg[acmag] = 0
  alter @IINJ[acmag] = 0
end

* ---- line: VDD swept over 1.08 to 1.32 V at the running load, whatever the corner's supply
alter VRUN dc = 1
dc VDD 1.08 1.32 0.01
meas dc vddl_12 find v(vddl) at = 1.2
let dvl = abs(v(vddl) - vddl_12)
let line_mv = 1000 * vecmax(dvl)
print line_mv

* ---- dip: the edges at the running load, from the operating point; over edges 6 to 11, VDDL
* 0.2 ns before each edge against its lowest in the 5 ns after it, on a 50 ps grid
alter VEDG dc = 1
tran 0.05n 420n
linearize v(vddl)
let dipmax = 0
foreach kk 6 7 8 9 10 11
  let ib = floor((50n + $kk * 31.25n - 0.2n) / 0.05n + 0.5)
  let ie = ib + 104
  let dk = v(vddl)[ib] - vecmin(v(vddl)[ib,ie])
  if dk > dipmax
    let dipmax = dk
  end
end
let dip_mv = 1000 * dipmax
print dip_mv
alter VEDG dc = 0

* ---- start from rest: EN rises at 200 ns with the hold load present throughout; good_us runs
* from EN crossing half of VDD to EN_L crossing half of VDDL (not counted while VDDL < 0.2 V)
alter VRUN dc = 0
alter @venc[pulse] = [ 0 1 200n 0.1n 0.1n 1 2 ]
tran 0.1n 1200n uic
let den = v(en) - 0.5 * v(vdd)
meas tran t_en when den = 0 rise = 1
let dgood = v(en_l) - 0.5 * v(vddl) - 0.1 * (v(vddl) lt 0.2)
meas tran t_good when dgood = 0 rise = 1 td = $&t_en
let good_us = 1e6 * (t_good - t_en)
print good_us
* VDDL when EN_L rises, its peak, and its value 1 us after EN
meas tran vddl_good_v find v(vddl) at = $&t_good
let vddl_peak_v = vecmax(v(vddl))
meas tran vddl_1us_v find v(vddl) at = 1200n
print vddl_peak_v

* ---- standby: EN low, supply current in operation point
alter @venc[pulse] = [ 0 0 0 0.1n 0.1n 1 2 ]
alter VENC dc = 0
op
let standby_ua = -1e6 * i(vdd)
print standby_ua
.endc

.end
