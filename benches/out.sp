* lasrc_out: delays, skew, static and standby current, no early edge

* supply; the load inverter has its own source so that i(vdd) is the block's current alone
Vdd vdd 0 {vdd}
Vddld vddld 0 {vdd}

* Run parameters, changed by alterparam between the runs:
* vddl_lvl  VDDL's level; 1.0 V is the rail's nominal level (lasrc_ldo regulates VDDL to about
*           1.0 V), 0.97 and 1.03 V its ends over the corners
* on0       1: VDDL and EN are up from the start; 0: they start at 0 (standby) and come up at tup,
*           EN in 0.1 ns and VDDL over 0.2 us
* tclk      CLK_L's first rising edge
.param vddl_lvl = 1.0
.param on0 = 1
.param tup = 1u
.param tclk = 2n

Vvddl vddl 0 pwl(0 {on0*vddl_lvl} {tup} {on0*vddl_lvl} {tup+0.2u} {vddl_lvl})
Ven en_src 0 pwl(0 {on0*vdd} {tup} {on0*vdd} {tup+0.1n} {vdd})
Ren en_src en 1k

* CLK_L: 16 MHz square at VDDL level, 0.1 ns edges, midpoints 31.25 ns apart
Vclk clk_l 0 pulse(0 {vddl_lvl} {tclk} 0.1n 0.1n 31.15n 62.5n)

Xdut vdd vddl 0 en clk_l clk_out lasrc_out

* output load: 50 fF and a kit inverter
Cload clk_out 0 50f
Xnext clk_next clk_out vddld 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
* measures go to /dev/null: only the figures below are printed
save clk_l clk_out vdd vdd#branch

* Delays over the second cycle, from CLK_L at VDDL/2 to CLK_OUT at VDD/2, at the three VDDL
* levels; static current 20 to 30 ns after each edge of that cycle, with CLK_L held high and low
* figures made before the first run live in the constant plot and outlast each run's own
let skew = 0
let iq = 0
let half = 0
let skew_ns = 0
let tr_ns = 0
let tf_ns = 0
let static_ua = 0
let standby_clk_v = 0
let standby_ua = 0
let no_early_edge = 0
foreach lv 0.97 1.03 1.0
  alterparam vddl_lvl = $lv
  reset
  tran 5p 130n 0 20p
  let half = v(vdd)[0] / 2
  let hl = $lv / 2
  meas tran tr trig v(clk_l) val=$&hl rise=2 targ v(clk_out) val=$&half rise=2 > /dev/null
  meas tran tf trig v(clk_l) val=$&hl fall=2 targ v(clk_out) val=$&half fall=2 > /dev/null
  meas tran ihi avg i(vdd) from=84.5n to=94.5n > /dev/null
  meas tran ilo avg i(vdd) from=116n to=126n > /dev/null
  let skew = max(skew, abs(tr - tf))
  let iq = max(iq, max(abs(ihi), abs(ilo)))
end
let skew_ns = 1e9 * skew
let tr_ns = 1e9 * tr
let tf_ns = 1e9 * tf
let static_ua = 1e6 * iq

* Standby, then wake-up: EN low with VDDL and CLK_L at 0 until 1 us; EN rises at 1 us and VDDL
* ramps to 1.0 V by 1.2 us while CLK_L stays at 0 until 1.5 us
alterparam on0 = 0
alterparam tclk = 1.5u
reset
tran 1n 1.6u 0 1n
let half = v(vdd)[0] / 2
meas tran clk_sb max v(clk_out) from=0.5u to=1u > /dev/null
meas tran isb avg i(vdd) from=0.5u to=1u > /dev/null
meas tran clk_wake max v(clk_out) from=1u to=1.5u > /dev/null
let standby_clk_v = clk_sb
let standby_ua = 1e6 * abs(isb)
let no_early_edge = clk_wake lt half

print skew_ns tr_ns tf_ns static_ua
print standby_clk_v standby_ua no_early_edge
.endc

.end
