* lasrc trim DAC, all codes at DC

* supply and enable
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 1k

* reference through its source resistance
VREF ref0 0 0.4
RREF ref0 vref 1k

* bias chain and DAC
XOA vdd 0 en vfb vref vg lasrc_opamp
XVI vdd 0 en vg vfb vhr ibc1 ibc2 vbd vbdc lasrc_vi
XD vdd 0 en vbd vbdc trim0 trim1 trim2 trim3 trim4 trim5 trim6 ich lasrc_dac

* comparator bias inputs, a diode-connected PMOS each, on the loop's rail VDDL
* (1.0 V, the regulated rail's nominal level, whatever the supply)
Vddl vddl 0 1.0
XL1 ibc1 ibc1 vddl vddl sg13_lv_pmos w=4u l=1u
XL2 ibc2 ibc2 vddl vddl sg13_lv_pmos w=4u l=1u

* trim inputs through 1 kOhm
VT0 tv0 0 0
VT1 tv1 0 0
VT2 tv2 0 0
VT3 tv3 0 0
VT4 tv4 0 0
VT5 tv5 0 0
VT6 tv6 0 0
RT0 tv0 trim0 1k
RT1 tv1 trim1 1k
RT2 tv2 trim2 1k
RT3 tv3 trim3 1k
RT4 tv4 trim4 1k
RT5 tv5 trim5 1k
RT6 tv6 trim6 1k

* output through a replica of the loop's PA (W 8 um, L 0.13 um, bulk on ICH as in the loop) into 0 V
XPA pd 0 ich ich sg13_lv_pmos w=8u l=0.13u ng=4
VPD pd 0 0

* the typical trim code as a voltage, so that the control loop below can read it
VTC tcode 0 {typ_code}

.control
shell rm -f dac_codes.txt
op
let vhi = v(vdd)
set vh = "$&vhi"
let tci = v(tcode)
set tc = "$&tci"
setplot const
set marg = 1
set ichtyp = 0
set ratiotyp = 0
let code = 0
while code < 128
  let bits = code
  let k = 0
  while k < 7
    let lvl = (bits - 2 * floor(bits / 2)) * $vh
    let bits = floor(bits / 2)
    if k = 0
      alter VT0 dc = lvl
    end
    if k = 1
      alter VT1 dc = lvl
    end
    if k = 2
      alter VT2 dc = lvl
    end
    if k = 3
      alter VT3 dc = lvl
    end
    if k = 4
      alter VT4 dc = lvl
    end
    if k = 5
      alter VT5 dc = lvl
    end
    if k = 6
      alter VT6 dc = lvl
    end
    let k = k + 1
  end
  op
  let ich_a = i(vpd)
  echo "$&code $&ich_a" >> dac_codes.txt
  if code = $tc
    let ich_ua = ich_a * 1e6
    set ichtyp = "$&ich_ua"
    * ICH over Iref, the current in the master and R1 + R2: the ratio that sets the
    * frequency, without the op-amp's offset and the string's own error
    let ratio = ich_a / @n.xvi.xmc.nsg13_lv_pmos[ids]
    set ratiotyp = "$&ratio"
  end

  * margins |Vds| - |Vdsat| from the devices' own vdss (@-device values) for the
  * unit and cascode of the base path, and of every bit that is on; the steering
  * switches are ohmic by design, and the base switch's drop is printed on its own
  let m = $marg
  let mu = v(vdd) - v(xd.db) - @n.xd.xb.nsg13_lv_pmos[vdss]
  let mc = v(xd.db) - v(xd.sb) - @n.xd.xbc.nsg13_lv_pmos[vdss]
  let mub = vector(7)
  let mcb = vector(7)
  let mub[0] = v(vdd) - v(xd.d0) - @n.xd.xu0_0.nsg13_lv_pmos[vdss]
  let mcb[0] = v(xd.d0) - v(xd.s0) - @n.xd.xc0.nsg13_lv_pmos[vdss]
  let mub[1] = v(vdd) - v(xd.d1) - @n.xd.xu1_0.nsg13_lv_pmos[vdss]
  let mcb[1] = v(xd.d1) - v(xd.s1) - @n.xd.xc1.nsg13_lv_pmos[vdss]
  let mub[2] = v(vdd) - v(xd.d2) - @n.xd.xu2_0.nsg13_lv_pmos[vdss]
  let mcb[2] = v(xd.d2) - v(xd.s2) - @n.xd.xc2.nsg13_lv_pmos[vdss]
  let mub[3] = v(vdd) - v(xd.d3) - @n.xd.xu3_0.nsg13_lv_pmos[vdss]
  let mcb[3] = v(xd.d3) - v(xd.s3) - @n.xd.xc3.nsg13_lv_pmos[vdss]
  let mub[4] = v(vdd) - v(xd.d4) - @n.xd.xu4_0.nsg13_lv_pmos[vdss]
  let mcb[4] = v(xd.d4) - v(xd.s4) - @n.xd.xc4.nsg13_lv_pmos[vdss]
  let mub[5] = v(vdd) - v(xd.d5) - @n.xd.xu5_0.nsg13_lv_pmos[vdss]
  let mcb[5] = v(xd.d5) - v(xd.s5) - @n.xd.xc5.nsg13_lv_pmos[vdss]
  let mub[6] = v(vdd) - v(xd.d6) - @n.xd.xu6_0.nsg13_lv_pmos[vdss]
  let mcb[6] = v(xd.d6) - v(xd.s6) - @n.xd.xc6.nsg13_lv_pmos[vdss]
  if mu < m
    let m = mu
  end
  if mc < m
    let m = mc
  end
  let bits = code
  let k = 0
  while k < 7
    if bits - 2 * floor(bits / 2) > 0.5
      if mub[k] < m
        let m = mub[k]
      end
      if mcb[k] < m
        let m = mcb[k]
      end
    end
    let bits = floor(bits / 2)
    let k = k + 1
  end
  set marg = "$&m"
  let code = code + 1
end

* code 127 is the last point: the switch drop there is the largest
let margin_mv = $marg * 1e3
let sw_drop_mv = (v(xd.sb) - v(ich)) * 1e3
echo "ich_typ_ua = $ichtyp"
echo "ich_over_iref = $ratiotyp"
print margin_mv
print sw_drop_mv

* ICH at the typical code at 1.08, 1.2 and 1.32 V (DC), whatever the corner's vdd: the supply,
* EN and the trim inputs' high level altered together; the largest |ICH(v)/ICH(1.2 V) - 1|
setplot const
let sidx = 0
let ich_lo = 0
let ich_hi = 0
let ich_mid = 0
foreach sv 1.08 1.32 1.2
  alter VDD dc = $sv
  alter VEN dc = $sv
  let bits = $tc
  let k = 0
  while k < 7
    let lvl = (bits - 2 * floor(bits / 2)) * $sv
    let bits = floor(bits / 2)
    if k = 0
      alter VT0 dc = lvl
    end
    if k = 1
      alter VT1 dc = lvl
    end
    if k = 2
      alter VT2 dc = lvl
    end
    if k = 3
      alter VT3 dc = lvl
    end
    if k = 4
      alter VT4 dc = lvl
    end
    if k = 5
      alter VT5 dc = lvl
    end
    if k = 6
      alter VT6 dc = lvl
    end
    let k = k + 1
  end
  op
  * vectors, not strings, which would keep only six digits
  if sidx = 0
    let ich_lo = i(vpd)
  end
  if sidx = 1
    let ich_hi = i(vpd)
  end
  if sidx = 2
    let ich_mid = i(vpd)
  end
  let sidx = sidx + 1
end
let dev_lo = abs(ich_lo / ich_mid - 1)
let dev_hi = abs(ich_hi / ich_mid - 1)
let ich_supply_pct = 100 * dev_lo
if dev_hi > dev_lo
  let ich_supply_pct = 100 * dev_hi
end
print ich_supply_pct
.endc

.end
