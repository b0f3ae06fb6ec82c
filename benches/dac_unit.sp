* lasrc DAC unit current

* supply and enable
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k

* reference through its source resistance
VREF ref0 0 0.4
RREF ref0 vref 1k

* bias chain and DAC; the unit under test is bit 0
XOA vdd 0 en vfb vref vg lasrc_opamp
XVI vdd 0 en vg vfb vhr ibc1 ibc2 vbd vbdc lasrc_vi
XD vdd 0 en vbd vbdc trim0 0 0 0 0 0 trim6 ich lasrc_dac
XL1 ibc1 ibc1 vdd vdd sg13_lv_pmos w=4u l=1u
XL2 ibc2 ibc2 vdd vdd sg13_lv_pmos w=4u l=1u

* trim inputs through 1 kOhm
VT0 tv0 0 0
VT6 tv6 0 0
RT0 tv0 trim0 1k
RT6 tv6 trim6 1k

* output through a PA replica into 0 V
XPA pd 0 ich ich sg13_lv_pmos w=8u l=0.13u ng=4
VPD pd 0 0

.control
* bit 6 alone, then bit 0 alone, each as a two-point sweep so that the
* difference is taken at full precision
op
let vhi = v(vdd)
set vh = "$&vhi"
dc VT6 0 $vh $vh
let ib6 = (i(vpd)[1] - i(vpd)[0]) * 1e9
set b6 = "$&ib6"
dc VT0 0 $vh $vh

* the unit against the mean unit of bit 6: the bias chain's mismatch, common to
* every unit, drops out, so sigma/mean over seeds is the unit's own
let unit_raw_na = (i(vpd)[1] - i(vpd)[0]) * 1e9
let unit_mean_na = $b6 / 64
let unit_na = 114.3 * unit_raw_na / unit_mean_na
print unit_na
print unit_raw_na
print unit_mean_na
.endc

.end
