# lasrc

lasrc is the trimmed 16 MHz internal RC oscillator of a microcontroller's system clock, a hard
macro on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). After production trim its frequency
lies within 0.4% of 16.00 MHz at 27 C and 1.2 V. The timing loop is a floating-capacitor
relaxation oscillator: one MIM capacitor floats between two plates, a constant current charges
one plate up to VHR while the other is grounded, and when the latch flips, the charged plate is
grounded and the released one drops to minus VHR. No discharge time enters the period, which is
set by the rppd divider and the capacitor, so T = 4 R2 CT / m(code) to first order. The technique
follows "Design and Simulation Analysis of a Low-Jitter High-Linearity Voltage-Controlled
Oscillator" (Journal of Huaqiao University, 2017), section 2.

## Block diagram

```
VREF --1k--> [lasrc_opamp] --VG--> [lasrc_vi: master, R1+R2, VHR tap] --IBC1,IBC2--> comparator bias
                  ^  VFB                |  DAC master with PA replica --VBD,VBDC--> [lasrc_dac] <-- TRIM[6:0]
                  +---------------------+                                                | ICH
VREF, EN --> [lasrc_ldo] --VDDL (2.5 x VREF), EN_L once VDDL is good--+                  v
                                             [lasrc_loop on VDDL: CT, NA NB PA PB,
                                              2 x lasrc_cmp, lasrc_latch] --CLK_L--> [lasrc_out] --> CLK_OUT
```

| block | file | contents |
|---|---|---|
| lasrc | spice/lasrc.spice | top level and estimated wire loads between blocks |
| lasrc_opamp | spice/lasrc_opamp.spice | two-stage Miller op-amp, PMOS input pair, resistor-set bias, power-down |
| lasrc_vi | spice/lasrc_vi.spice | PMOS master and cascode into R1+R2 (VHR = 0.10 V), comparator bias sinks, DAC master |
| lasrc_dac | spice/lasrc_dac.spice | base of 180 units and 7 binary bits, one instance a unit, steered to ICH or a dump node |
| lasrc_loop | spice/lasrc_loop.spice | CT, grounding switches NA/NB, steering switches PA/PB, two comparators, latch |
| lasrc_ldo | spice/lasrc_ldo.spice | regulator for the whole timing loop (VDDL = 2.5 x VREF), 72 pF of decoupling, VDDL-good detector raising EN_L, the loop's enable, power-down |
| lasrc_out | spice/lasrc_out.spice | level shifter from the loop's clock on VDDL to VDD, cleared while EN is low, and output buffer |
| lasrc_cmp | spice/lasrc_cmp.spice | PMOS-input comparator with a slope lead, push-pull stage and output inverters |
| lasrc_latch | spice/lasrc_latch.spice | NAND SR latch, start-up hold, switch drivers, output buffer |
| lasrc_trim | rtl/lasrc_trim.sv | production-trim logic: cycle counter, synchroniser and toggle handshake, successive-approximation search, watchdog |
| lasrc_model | model/lasrc_model.sv | real-number model of the macro for system simulation, parameters read from a file |

The datasheet, doc/datasheet.md, gives the pins, the electrical table over the corners, area,
standby current, the curves and how to integrate and trim the macro.

lasrc_loop, with its two comparators and the latch, is drawn by one Magic Tcl script,
layout/lasrc_loop.tcl, from the kit's device generators (`make layout` writes
build/layout/lasrc_loop.gds). The script places and wires every device by hand and reads the
device sizes and CT's side from the three netlists. CT is one cap_cmim with its bottom plate on B,
the switches sit beside the plates with plate wires of equal length, and each comparator's input
pair, lead pair and second-stage pair are drawn as interdigitated ABBA halves with dummies, over
their rppd loads interleaved segment by segment; the steering switches PA and PB sit in a well of
their own tied to ICH. The drawn core is 25,001 um2 (from signoff's LVS of the drawn core,
2026-12-25).

![The drawn timing loop](doc/lasrc_loop_layout.png)

The picture is made by `make layout-png` (layout/lasrc_loop_png.py).

## Design values

| quantity | value | set by |
|---|---|---|
| VREF, Iref | 0.40 V, 20 uA | bench reference through 1 kOhm, R1 + R2 = 20 kOhm of rppd |
| VHR | 0.100 V | R2 = 5 kOhm, one of four equal rppd segments |
| CT | 3.80 pF, one cap_cmim 50.4 um square | on the drawn core's extraction with the loop on VDDL, the fast corner trims to code 11 and the slow to code 109, with at least 5% of reach beyond each |
| DAC unit | W 4 um, L 12 um, about 114 nA | one instance a unit; unit sigma(I)/I 0.64% over 20 seeds |
| ICH | (180 + code) units; 27.5 uA at code 57 (ICH/Iref 1.376 at typ, dac bench) | base of 180 units (W2/L4 fingers) and bits of 1 to 64; the DAC master has its own NMOS reference of W8/L16 |
| NA, NB | W 18 um, L 0.13 um | Ron term at most 2% of T with gates on VDDL (about 1.0 V), off leakage at most 0.5% of ICH |
| PA, PB | W 8 um, L 0.13 um, in a well of their own tied to ICH | common-gate steering; without body effect the ICH node sits 50 to 100 mV lower, which the DAC's cascodes keep as headroom at 1.08 V |
| comparators | resistor-loaded PMOS pair of 24 um2 a side and its twin as a slope lead, on VDDL; about 95 uA each from 5 uA of IBC | offset sigma at most 1.4 mV, delay at most 0.8 ns on the plate ramp, supply current at most 380 uA with lasrc_ldo |
| latch and drivers | three times the first cut's widths, on VDDL | in-loop driver delay at most 0.79 ns at slow_cold on 1.0 V (design review R20) |
| VDDL | 2.5 x VREF, about 1.0 V, 72 pF of PMOS decoupling, pass device W 350 um | lasrc_ldo; moves at most 0.74 mV over 1.08 to 1.32 V, dips under 9 mV on the loop's edges |
| start-up hold | 0.52 us rppd and cap_cmim timer, started by EN_L | releases after the bias has settled |

The typical trim code is 57 (`typ_code` in spice/lasrc_code.spice, which every
simulation includes and lasrc/__init__.py reads): the typical corner sits near
16 MHz there before trim, with room for the slow and fast corners on either side.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| EN | input | enable, active high, low while the supply ramps; low powers every branch down |
| VREF | input | 0.40 V reference, fed through 1 kOhm; no DC current is drawn |
| TRIM0..TRIM6 | input | trim code, static, binary |
| CLK_OUT | output | clock, drives 50 fF plus one standard-cell inverter |

## Results

The table is `spec/table.md` of `signoff run signoff/lasrc.toml` in the CI run on a clean clone of
commit 9bea416 (8 cores, 2026-12-25). The whole timing loop runs on VDDL from lasrc_ldo, and in
every bench that holds it the loop is the drawn core's extracted netlist; the op-amp, V-to-I
block, DAC, regulator and level shifter are schematics, and the comparator deck (the three
comparator rows) simulates the comparator's schematic with the extraction's node totals as wire
loads. signoff labels the whole configuration "on the schematic", since its kind is models. The
model rows (model_agreement, model_dnl) are the real-number model's, with parameters from block
runs at each corner; the logic and flow rows are the trim logic's, in Icarus and OpenROAD. Every
row is met; the two stretch rows (jitter, drift within 1.5%) are printed as missed and gate
nothing. The run ends SIGNOFF PASS; the project's own open items stand in `signoff/pending`.
The rows from ich_supply on are the project's own, taken from the design budgets of the plan.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at the typical trim code, typical corner | at least 15.68, at most 16.32 | 15.975 | MHz | typ | 15.975 | 15.975 | met on the schematic |
| Frequency at the typical trim code at every corner, within the trim's reach of 16 MHz | at least 12, at most 21 | 19.852 | MHz | fast_hot | 13.632 | 19.852 | met on the schematic |
| Trimmed frequency error at 27 C and 1.2 V, each process corner | at least -0.4, at most 0.4 | -0.15424 | % | typ temp=27 vdd=1.2 | -0.15424 | 0.13772 | met on the schematic |
| Drift from the 27 C trim over -40 to 85 C at 1.2 V | at least -3, at most 3 | 1.8254 | % | fast_hot temp=85 vdd=1.2 | -0.35979 | 1.8254 | met on the schematic |
| Drift from the 27 C trim over -40 to 85 C at 1.2 V (stretch) | at least -1.5, at most 1.5 | 1.8254 | % | fast_hot temp=85 vdd=1.2 | -0.35979 | 1.8254 | missed on the schematic (stretch) |
| Frequency change over 1.08 to 1.32 V at 27 C, at the trimmed code | at least -0.75, at most 0.75 | 0.053003 | % | fast_hot temp=27 vdd=1.08 | -0.023679 | 0.053003 | met on the schematic |
| Trim DAC before trim: smallest step, every corner | at least 0 | 0.9939 | LSB | fast_hot | 0.9939 | 0.99976 | met on the schematic |
| Trim DAC before trim: largest \|DNL\|, every corner | at most 0.5 | 0.030043 | LSB | fast_hot | 0.00064903 | 0.030043 | met on the schematic |
| Trim DAC before trim: largest step as a share of frequency, every corner | at most 0.6 | 0.54342 | % | slow_cold | 0.52434 | 0.54342 | met on the schematic |
| Trim DAC, 20-seed mismatch: smallest step | at least 0 | 0.87415 | LSB | typ sample 1 | 0.87415 | 0.99048 | met on the schematic |
| Trim DAC, 20-seed mismatch: largest \|DNL\| | at most 0.5 | 0.12869 | LSB | typ sample 10 | 0.020167 | 0.12869 | met on the schematic |
| Trim DAC, 20-seed mismatch: largest step as a share of frequency | at most 0.6 | 0.54388 | % | typ sample 1 | 0.53449 | 0.54388 | met on the schematic |
| Trim reach below nominal: f(code 0) / f(typical trim code) - 1 | at most -20 | -22.244 | % | typ | -22.739 | -22.244 | met on the schematic |
| Trim reach above nominal: f(code 127) / f(typical trim code) - 1 | at least 20 | 24.278 | % | typ | 24.278 | 24.794 | met on the schematic |
| Output duty cycle, every corner | at least 47, at most 53 | 50.981 | % | slow_cold | 50.851 | 50.981 | met on the schematic |
| First full-swing output edge after enable, every corner | at most 1000 | 719.97 | ns | slow_cold | 596.38 | 719.97 | met on the schematic |
| Supply current at the typical corner, trimmed to 16 MHz | at most 400 | 356.38 | uA | typ temp=27 vdd=1.2 | 356.38 | 356.38 | met on the schematic |
| Period jitter, rms (estimate from .noise) | at most 30 | 47.85 | ps | fast_hot | 42.345 | 47.85 | missed on the schematic (stretch) |
| Phase margin of the op-amp and V-to-I loop | at least 45 | 60.712 | deg | fast_hot | 60.712 | 77.469 | met on the schematic |
| Model frequency against the transistors at the typical trim code | at least -0.5, at most 0.5 | 0.40675 | % | fast_hot | 0.2884 | 0.40675 | met on the schematic |
| Self-checking trim-search bench around the model: failed checks | at most 0 | 0 |  | typ | 0 | 0 | met |
| Reset test in Icarus: output bits unknown after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| Stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 3.4387 | ns | typ | 3.4387 | 3.4387 | met |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.223 | ns | typ | 0.223 | 0.223 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | 6.3188 | ns | typ | 6.3188 | 6.3188 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.0927 | ns | typ | 0.0927 | 0.0927 | met |
| One DAC unit's current over 20 mismatch seeds: sigma over mean | at most 0.0075 | 0.0039409 |  | typ, sigma/mean of 20 samples | 0.0039409 | 0.0039409 | met on the schematic |
| Saturation margin of the DAC's most loaded stack, output through a PA replica | at least 100 | 114.48 | mV | slow_cold | 114.48 | 169.43 | met on the schematic |
| Non-overlap of the grounding switches NA and NB | at least 0 | 207.28 | ps | fast_hot | 207.28 | 363.86 | met on the schematic |
| Off-switch leakage into the released plate, share of ICH | at most 0.5 | 0.25837 | % | fast_hot | 0.0056069 | 0.25837 | met on the schematic |
| Ron term of the grounding switches, share of the period | at most 2 | 1.4785 | % | fast_hot | 1.1384 | 1.4785 | met on the schematic |
| Comparator gain, output from 0.6 to 0.4 VDD on a slow ramp | at least 400 | 4811.9 |  | fast_hot | 4811.9 | 5742.6 | met |
| Comparator delay on the plate ramp (7.5 mV/ns) through VHR, loaded by the latch inputs and the SETB wire | at most 0.8 | -0.13794 | ns | typ | -0.46351 | -0.13794 | met |
| Comparator trip level over 20 mismatch seeds: sigma | at most 1.4 | 1.3105 | mV | typ, sigma of 20 samples | 1.3105 | 1.3105 | met |
| Frequency at the typical trim code over 20 mismatch seeds: sigma over mean | at most 0.015 | 0.013335 |  | typ, sigma/mean of 20 samples | 0.013335 | 0.013335 | met on the schematic |
| ICH at the typical trim code over 20 mismatch seeds, DC: sigma over mean | at most 0.01 | 0.009442 |  | typ, sigma/mean of 20 samples | 0.009442 | 0.009442 | met on the schematic |
| Reach below the trimmed code: 1 - f(code 0) / f(trimmed code) | at least 5 | 5.7788 | % | fast_hot temp=27 vdd=1.2 | 5.7788 | 34.69 | met on the schematic |
| Reach above the trimmed code: f(code 127) / f(trimmed code) - 1 | at least 5 | 5.0188 | % | slow_cold temp=27 vdd=1.2 | 5.0188 | 49.788 | met on the schematic |
| Supply current with EN low, from a transient | at most 1 | 0.43579 | uA | fast_hot | 0.0038065 | 0.43579 | met on the schematic |
| Model sweep of all 128 codes: largest \|DNL\| in frequency | at most 0.5 | 0.18089 | LSB | fast_hot | 0.14162 | 0.18089 | met on the schematic |
| ICH at the typical trim code over 1.08 to 1.32 V, DC: largest change from 1.2 V | at most 0.05 | 0.026964 | % | fast_hot | 0.010383 | 0.026964 | met on the schematic |
| Phase margin of lasrc_ldo with its decoupling, at the hold load and at the running load | at least 45 | 55.189 | deg | fast_hot | 55.189 | 119.34 | met on the schematic |
| VDDL's largest change from its level at 1.2 V over 1.08 to 1.32 V, running load | at most 2 | 0.68813 | mV | fast_hot | 0.31696 | 0.68813 | met on the schematic |
| VDDL's dip on a switching edge of the loop's drivers | at most 10 | 8.8392 | mV | slow_cold | 8.5955 | 8.8392 | met on the schematic |
| EN rising to EN_L, the loop's enable once VDDL is good, from rest | at most 0.3 | 0.28669 | us | slow_cold | 0.18602 | 0.28669 | met on the schematic |
| lasrc_out: rise and fall delays from CLK_L to CLK_OUT, largest difference over VDDL 0.97 to 1.03 V | at most 0.5 | 0.065962 | ns | slow_cold | 0.015855 | 0.065962 | met on the schematic |
| VDDL's movement over the measured window (spread of its means over the periods), oscillator at the typical code | at most 1 | 0.33056 | mV | fast_hot | 0.0096854 | 0.33056 | met on the schematic |
| VDDL's movement over the measured window, largest over the trim search's runs | at most 1 | 0.19028 | mV | fast_hot temp=27 vdd=1.2 | 0.10669 | 0.19028 | met on the schematic |
| VDDL's movement over the measured window, largest over the supply bench's runs | at most 1 | 0.12549 | mV | fast_hot temp=27 vdd=1.08 | 0.10407 | 0.12549 | met on the schematic |
| VDDL's movement over the measured window, largest over the drift bench's runs | at most 1 | 0.19984 | mV | fast_hot temp=85 vdd=1.2 | 0.10407 | 0.19984 | met on the schematic |
| VDDL's movement over the measured window, largest over the range bench's runs | at most 1 | 0.36233 | mV | fast_hot | 0.034643 | 0.36233 | met on the schematic |

The supply row is met at every corner on the drawn core: the frequency moves -0.024 to +0.053%
over 1.08 to 1.32 V against 0.75%, where the loop on VDD gave -0.95% at slow_cold. The four planted
faults were all caught.

The drawn timing loop, `signoff run signoff/lasrc_loop.toml` in the same CI run: DRC 0 errors in
the kit's deck, LVS matched, 25,001 um2, the Ron term of the extracted core alone on a 1.0 V rail
(core bench) 0.99 to 1.79% of the period against at most 2%, the largest distance from N+ to a
substrate tie 10.8 um against 20 um and no wide-line spacing fault (rules bench), and the cut plate
wire caught by LVS. SIGNOFF PASS.

## Getting started

You need the machine's tools: ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3,
Icarus Verilog, Magic and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, and `signoff`, the sign-off command that the project relies on. Two commands set
everything up and run it:

```
make sim      # the whole oscillator at the typical corner, printing its figures
make check    # the tests, the drawn core, then signoff run on every configuration in signoff/
```

`make check` installs the Python packages of requirements.txt (pytest, klayout, cocotb and
matplotlib), runs the tests, draws the timing loop (`make layout`, which needs Magic and KLayout) and then runs
`signoff run` on each configuration, printing the wall time of each and then the open items of
`signoff/pending`. CI runs `.ci/run`, which installs any missing system tools first and then calls
`make check`. In the CI run on a clean clone of commit 9bea416 (8 cores, 2026-12-25) the whole of
`.ci/run` took 55 minutes 30 seconds (3,216 s for signoff/lasrc.toml, 109 s for signoff/lasrc_loop.toml); its results table is the one above, figure for figure. That is over the
plan's 30-minute aim (29 minutes 16 seconds on commit d786779, with the loop on VDD): every run of
the oscillator from an operating point is now two transients (Benches), and the regulated rail adds
its own nodes. It stands as ci_time in `signoff/pending`.

## Sign-off

`signoff` judges every row of the specification at the typical, slow_cold and fast_hot corners,
with 20-seed mismatch runs on the DAC, comparator and oscillator rows. Its configuration is
`signoff/lasrc.toml`, which includes the locked limits `signoff/lasrc.limits.toml`. Its
lasrc_loop cell has a layout, so every bench that holds the timing loop simulates the drawn core's
extracted netlist; the other blocks are schematics. The drawn timing loop has a
configuration of its own, `signoff/lasrc_loop.toml` (kind analog): DRC, LVS, its extracted
netlist in the core bench (Ron term at every corner), the project's own rule bench, and the
planted layout fault, a cut plate wire that LVS must catch. The last line of a run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list `signoff/pending`, each row with its reason. While any row stands there, no
release can be cut. The planted faults are four: bit 6 of the DAC sized as 32 units (caught by
dac_dnl, and through the model's ICH table by model_dnl), R1 and R2 swapped in lasrc_vi (caught by
osc_typ), a cut plate wire in the drawn core (caught by LVS) and a search that keeps a bit whose
count is too high (caught by logic_bench).

To run one bench at one corner while you work:

```
signoff sim signoff/lasrc.toml osc --corner typ
```

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges (slow and
cold at low supply, fast and hot at low supply, fast and cold at high supply, and slow and fast
transistors against fast and slow passives) from crossings/lasrc.toml, outside CI. The figures of
the recorded run, failures too, are in doc/crossings.md.

## Production trim and the model

rtl/lasrc_trim.sv runs the production trim: it counts CLK_OUT cycles over WINDOW tester clocks,
searches TRIM[6:0] by successive approximation from bit 6 down, measures the found code and the
next one up, keeps the nearer and raises done. The datasheet lists its ports and parameters.
`lasrc.count.expected_count(window, tclk_hz)` gives its target count, round(16 MHz x WINDOW /
f_tclk), and refuses targets outside 1,500 to 40,000.

The watchdog that ends a measurement with no answer must allow for the oscillator domain, not
only for tester clocks: the closing edge of the window needs up to three oscillator periods
(188 ns at 16 MHz) to pass the synchroniser and return, which is more than 16 clocks of a 100 MHz
tester. It therefore waits WINDOW + 16 + ceil(0.5 us x f_tclk) tester clocks, derived from the
TCLK_HZ parameter, and its bench runs at a 100 MHz tester clock with a slow oscillator.

The logic bench (benches/logic.py) runs the logic around the real-number model in cocotb on
Icarus: convergence within 0.4% at each corner's model parameters, a dead oscillator, a fast die
that saturates the counter, a 100 MHz tester clock with the slow_cold model and with a die near
6 MHz, and reset in the middle of a search; and a plain Icarus test that counts unknown output
bits after reset, with the oscillator running and stopped. The flow bench (benches/flow.py) takes
the logic through the kit's stock OpenROAD flow (flow/config.mk, at TCLK_HZ 100 MHz and WINDOW
12,800) and times the routed design at the slow and fast libraries, each alone, with a 5% derate.
The constraints bound every path between the two clocks to 10 ns of data path with no hold
check; the held count is stable for at least two tester clocks before it is read.

model/lasrc_model.sv follows the period equation term by term. The model bench takes its
parameters at each corner from the DAC deck (ICH for every code), the kit's model of the drawn
timing capacitor and the loop cell deck on the real plate ramp (delays, start levels, Ron,
leakage and plate capacitances; the comparator delays and the changeover's step at codes 0, 57
and 127, since they grow with the charging current), writes them to a file, runs the model in
Icarus and the whole oscillator on transistors at the typical trim code, and prints their
difference. The model_sweep bench runs all 128 codes for the frequency
curve and the model's DNL in frequency. `make model-params` copies the three corners' parameter
files into tests/cases for the logic bench.

## Benches

| bench | kind | what it measures |
|---|---|---|
| osc | command, benches/osc.py | frequency and duty at the typical trim code from an operating point, first edge after EN from rest, NA/NB non-overlap, saturation margin of the DAC's base stack while running, VDDL's movement over the measured window |
| range | command, benches/range.py | frequency at codes 0 and 127 against the typical trim code; VDDL's movement |
| trim | command, benches/trim.py | successive approximation on measured frequencies from bit 6 down, then the nearer of the found code and the next; trimmed error, supply current and VDDL's movement |
| drift | command, benches/drift.py | trimmed at 27 C by prediction from two periods and the DAC's unit count, checked against the next code, measured at -40 and 85 C |
| supply | command, benches/supply.py | trimmed at 1.2 V the same way, measured at 1.08 and 1.32 V |
| dac | deck, benches/dac.sp | all 128 codes at DC through a replica of PA into 0 V; python3 -m lasrc.dac turns the table into steps and DNL |
| dac_unit | deck, benches/dac_unit.sp | one unit's current, for its 20-seed spread |
| loop | deck, benches/loop.sp | phase margin of the op-amp and V-to-I loop, and a step response |
| loopcell | deck, benches/loopcell.sp | leakage, Ron term, injection and delays of the timing loop, on a 1.0 V source for VDDL |
| jitter | deck, benches/jitter.sp | period jitter, an estimate from .noise |
| cmp | deck, benches/cmp.sp | one comparator on a source at VDDL's level (moving 3 mV/V with the supply, as lasrc_ldo's VDDL does), biased by a cascoded sink as in lasrc_vi, on a slow ramp and on the plate's 7.5 mV/ns ramp from -VHR, loaded by the gates that SETB drives and the SETB wire: trip level (its 20-seed sigma is the offset), gain, delay, current |
| core | deck, benches/core.sp (signoff/lasrc_loop.toml) | the drawn timing loop alone, extracted, on a 1.0 V source for VDDL, with kit-mirror bias: Ron term |
| standby | deck, benches/standby.sp | supply current and CLK_OUT with EN low, from rest |
| ldo | deck, benches/ldo.sp | lasrc_ldo with its decoupling and a copy of the timing loop's load (25 uA running, 0.65 pC an edge, from the oscillator's runs): phase margin at the hold and running loads (Tian's double injection), VDDL, line over 1.08 to 1.32 V, dip on an edge, EN to EN_L from rest |
| out | deck, benches/out.sp | lasrc_out from a 1.0 V VDDL source: rise and fall delays and their difference over VDDL 0.97 to 1.03 V, static current, CLK_OUT with EN low, no early edge while VDDL rises |
| model | command, benches/model.py | the model's parameters from the dac and loopcell decks, the model in Icarus and the whole oscillator at the typical trim code: error_pct |
| model_sweep | command, benches/model_sweep.py | the model's parameters again, all 128 codes in Icarus: DNL, smallest and largest step of the frequency |
| logic | command, benches/logic.py (no corners) | cocotb cases of the trim logic around the model, and the reset test: failures, unknown_outputs |
| flow | command, benches/flow.py (no corners) | lasrc_trim through the stock OpenROAD flow: violations, setup and hold slack at slow and fast with a 5% derate |
| rules | command, python3 -m lasrc.rules (signoff/lasrc_loop.toml) | on the drawn GDS, the largest distance from an N+ area outside a well to a substrate tie (the kit's LU.b, at most 20 um) and the spacing faults beside wide lines on Metal1 to Metal5 and TopMetal2 |

Every whole-oscillator run starts from an operating point with the latch in a defined state and
lasts 0.5 us, the cycles from 0.2 us on measured. Since the operating point finds lasrc_ldo at the
loop's static load, which is about 25 uA below its running load (design review R22), each such
run is two transients: the first takes VDDL's level at the operating point, holds VDDL there from
an ideal source with the pass device off and finds the running load (0.25 us, or as long as the
measured run where the clock is slow); the second, measured, draws that step from VDDL by a bench
source until a quarter period before the first rise, so that the regulator starts at the running
load. lasrc is the same in both, and the vddl_settle rows judge VDDL's movement over each measured
window. The start-up run starts from rest with EN rising at 100 ns and lasts 1.3 us; its first
edge is the first full-swing rise followed by a period within 10% of the settled run's. The trim bench runs up to 8 of them for its full search and 2 more for
the reach at codes 0 and 127; a drift or supply point runs 5 (two probes, the predicted code and
its neighbour, and the measurement), since drift and supply predict the trimmed code instead of
searching.

The command benches share the Python package `lasrc` (measurements of frequency, duty, jitter,
first clock edge, non-overlap and DAC linearity; the trim search), which has its own tests in tests/.
