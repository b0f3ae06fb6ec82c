* lasrc standby, EN low
.include spice/lasrc.spice

* supply rising from rest, reference and trim at the typical trim code; enable held low
* through 1 kOhm
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vref vref_src 0 0.4
Rref vref_src vref 1k
Ven en_src 0 0
Ren en_src en 1k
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
Xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk_out lasrc

* output load: 50 fF and a kit inverter
Cload clk_out 0 50f
Xnext clk_next clk_out vdd 0 sg13g2_inv_1

* the trapezoidal rule, as in the whole-oscillator runs: Gear stopped at slow_cold with 'timestep
* too small' at the supply's branch about 1 us into the run (at 2 ns and at 1 ns of maximum step)
.option method=trap reltol=1e-4

* Start from rest rather than from an operating point, which with every branch off finds
* no solution (gmin stepping fails) and then takes minutes; the current is taken over the
* second microsecond.
.control
tran 2n 2u uic
meas tran idd avg i(vsupply) from=1u to=2u
meas tran clk_max max v(clk_out) from=1u to=2u
let standby_ua = -1e6 * idd
let clk_out_mv = 1e3 * clk_max
print standby_ua clk_out_mv
.endc

.end
