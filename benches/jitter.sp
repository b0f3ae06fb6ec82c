* lasrc period jitter, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in a transient, so the period
* jitter is estimated from two small-signal noise runs at the typical trim code:
*   comparator: input-referred noise over its bandwidth, sampled by the plate ramp twice a period
*   charging current: the DAC's output noise current integrated over each half period
*   jitter^2 = 2 (vn / slope)^2 + Si T / (2 ICH^2), slope = ICH / CT

.include spice/lasrc_cmp.spice

* supply, enable and reference through their source impedances
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k
VREF ref0 0 0.4
RREF ref0 vref 1k

* bias chain at the typical trim code
XOA vdd 0 en vfb vref vg lasrc_opamp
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

* the comparators' rail, VDDL, at its nominal level (2.5 x VREF)
VDDL vddl 0 1.0

* the other comparator's bias input
XL2 ibc2 ibc2 vddl vddl sg13_lv_pmos w=4u l=1u

* DAC output through a replica of PA into a zero-volt sense
XPA pd 0 ich ich sg13_lv_pmos w=8u l=0.13u
VPD pd 0 0
* ammeter for the noise run: v(isense) in volts is the current in amps
HSENSE isense 0 VPD 1
RSENSE isense 0 1meg

* comparator under test: VHR on INP, the plate on INN, loaded by the latch's input gate
XCMP vddl 0 vhr plate ibc1 out lasrc_cmp
VPLATE plate vhr 0 ac 1
XLOAD outn out vddl 0 sg13g2_inv_1


.control
* trip point and gain of the comparator
dc VPLATE -5m 5m 2u
let mid = (vecmax(v(out)) + vecmin(v(out))) / 2
meas dc vtrip when v(out)=$&mid fall=1
let below = vtrip - 20e-6
let above = vtrip + 20e-6
meas dc vlow find v(out) at=$&below
meas dc vhigh find v(out) at=$&above
let gain = abs(vhigh - vlow) / 40e-6
set gain = "$&gain"
alter VPLATE dc = $&vtrip

* comparator output noise, 100 kHz to 10 GHz
noise v(out) VPLATE dec 20 100k 10g
setplot noise2
set vn_cmp = "$&onoise_total"

* charging current noise near the clock frequency
noise v(isense) VPLATE dec 20 10meg 30meg
setplot noise3
let si = mean(onoise_spectrum)
set si = "$&si"
op
let ich = i(VPD)
set ich = "$&ich"

* the period the estimate is for, and the loop's timing capacitor (XCT in lasrc_loop.spice)
let ct = 3.80e-12
let period = 62.5e-9
let cmp_gain = $gain
let cmp_noise_uv = 1e6 * $vn_cmp / cmp_gain
let ich_noise_pa = 1e12 * $si
let slope = $ich / ct
let var_cmp = 2 * (1e-6 * cmp_noise_uv / slope)^2
let var_ich = $si^2 * period / (2 * $ich^2)
let jitter_ps = 1e12 * sqrt(var_cmp + var_ich)
print cmp_gain cmp_noise_uv ich_noise_pa
print jitter_ps
.endc
