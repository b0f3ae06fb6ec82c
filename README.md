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
EN ----------------------------------------------------------> [lasrc_loop: CT, NA NB PA PB,  v
                                                                 2 x lasrc_cmp, lasrc_latch] --> CLK_OUT
```

| block | file | contents |
|---|---|---|
| lasrc | spice/lasrc.spice | top level and estimated wire loads between blocks |
| lasrc_opamp | spice/lasrc_opamp.spice | two-stage Miller op-amp, PMOS input pair, resistor-set bias, power-down |
| lasrc_vi | spice/lasrc_vi.spice | PMOS master and cascode into R1+R2 (VHR = 0.10 V), comparator bias sinks, DAC master |
| lasrc_dac | spice/lasrc_dac.spice | base of 180 units and 7 binary bits, one instance a unit, steered to ICH or a dump node |
| lasrc_loop | spice/lasrc_loop.spice | CT, grounding switches NA/NB, steering switches PA/PB, two comparators, latch |
| lasrc_cmp | spice/lasrc_cmp.spice | PMOS-input comparator with push-pull output |
| lasrc_latch | spice/lasrc_latch.spice | NAND SR latch, start-up hold, switch drivers, output buffer |

The typical trim code is 57 (`TYP_CODE` in lasrc/__init__.py): the typical corner sits near
16 MHz there before trim, with room for the slow and fast corners on either side.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| EN | input | enable, active high; low powers every branch down |
| VREF | input | 0.40 V reference, fed through 1 kOhm; no DC current is drawn |
| TRIM0..TRIM6 | input | trim code, static, binary |
| CLK_OUT | output | clock, drives 50 fF plus one standard-cell inverter |

## Results

RESULTS_TABLE

## Getting started

You need the machine's tools: ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and
`signoff`, the sign-off command that the project relies on. Two commands set everything up and
run it:

```
make sim      # the whole oscillator at the typical corner, printing its figures
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`make check` is what CI runs (`.ci/run` installs pytest from requirements.txt first). It prints
the wall time of each configuration and then the open items of `signoff/pending`.

## Sign-off

`signoff` judges every row of the specification at the typical, slow_cold and fast_hot corners,
with a 20-seed mismatch run on the DAC rows. Its configuration is `signoff/lasrc.toml`, which
includes the locked limits `signoff/lasrc.limits.toml`. The last line of a run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list `signoff/pending`, each row with its reason. While the rows for the model, the trim
logic, its flow and the drawn core are open, no release can be cut.

To run one bench at one corner while you work:

```
signoff sim signoff/lasrc.toml osc --corner typ
```

## Production trim (not built yet)

The trim logic, rtl/lasrc_trim.sv, is not built yet; its rows stand in signoff/pending. It will
count CLK_OUT cycles over WINDOW tester clocks, search TRIM[6:0] by successive approximation from
bit 6 down, measure the found code and the next one up, keep the nearer, and raise done. The trim
bench already runs this search on transistors, on measured frequencies.

The watchdog that ends a measurement with no answer must allow for the oscillator domain, not
only for tester clocks: the closing edge of the window needs up to three oscillator periods
(188 ns at 16 MHz) to pass the synchroniser and return, which is more than 16 clocks of a 100 MHz
tester. It therefore waits WINDOW + 16 + ceil(0.5 us x f_tclk) tester clocks, a parameter derived
from the tester clock, and its bench runs at the fastest supported tester clock (100 MHz) with a
slow oscillator.

## Benches

| bench | kind | what it measures |
|---|---|---|
| osc | command, benches/osc.py | frequency and duty at the typical trim code from an operating point, first full-swing edge after EN, NA/NB non-overlap |
| range | command, benches/range.py | frequency at codes 0 and 127 against the typical trim code |
| trim | command, benches/trim.py | successive approximation on measured frequencies from bit 6 down, then the nearer of the found code and the next; trimmed error and supply current |
| drift | command, benches/drift.py | trimmed at 27 C by prediction from two periods and the DC DAC table, measured at -40 and 85 C |
| supply | command, benches/supply.py | trimmed at 1.2 V the same way, measured at 1.08 and 1.32 V |
| dac | deck, benches/dac.sp | all 128 codes at DC through a replica of PA into 0 V; python3 -m lasrc.dac turns the table into steps and DNL |
| dac_unit | deck, benches/dac_unit.sp | one unit's current, for its 20-seed spread |
| loop | deck, benches/loop.sp | phase margin of the op-amp and V-to-I loop, and a step response |
| loopcell | deck, benches/loopcell.sp | leakage, Ron term, injection and delays of the timing loop |
| jitter | deck, benches/jitter.sp | period jitter, an estimate from .noise |

The command benches share the Python package `lasrc` (measurements of frequency, duty, jitter,
first edge, non-overlap and DAC linearity; the trim search), which has its own tests in tests/.
