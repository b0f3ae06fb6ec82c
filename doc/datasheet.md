# lasrc datasheet

lasrc is a trimmed 16 MHz RC oscillator for a microcontroller's system clock, delivered as a hard
macro on IHP SG13G2 for a 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C). After a production
trim at 27 C and 1.2 V its frequency lies within 0.4% of 16.00 MHz. It needs a 0.40 V reference
and a 7-bit trim code, and it draws about 356 uA while running at 16 MHz at typ.

The timing loop is a floating-capacitor relaxation oscillator. One MIM capacitor floats between
two plates: a DAC current charges one plate up to VHR (0.10 V) while the other is grounded, and
when the latch flips, the charged plate is grounded and the released one drops to minus VHR, so
no discharge time enters the period. VHR and the charging current both come from the reference
through the same rppd string, so the frequency is set by that string, the capacitor and the
DAC's mirror ratio, to first order f = m(code) / (4 R2 CT). The whole timing loop (comparators,
latch and switch drivers) runs on an internal rail, VDDL = 2.5 x VREF (about 1.0 V), from a
regulator inside the macro, so that the delays in the period do not follow VDD; a level shifter
brings the clock back to VDD at CLK_OUT.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply and ground |
| EN | input | enable, active high, low while the supply ramps; low powers every branch down |
| VREF | input | 0.40 V reference; the macro draws no DC current from it |
| TRIM0..TRIM6 | input | trim code, binary, TRIM6 the most significant bit; static while running |
| CLK_OUT | output | clock, full swing, for 50 fF plus one standard-cell inverter |

## Electrical characteristics

Each figure gives the least and greatest value over the three sign-off corners: typ (tt, 1.2 V,
27 C), slow_cold (ss with worst-case passives, 1.08 V, -40 C) and fast_hot (ff with best-case
passives, 1.32 V, 85 C), unless a condition is named. The timing loop is the drawn core's
extracted netlist in every whole-oscillator run; the op-amp, V-to-I block and DAC are schematics.
Runs:

- [CI] `signoff run signoff/lasrc.toml` and `signoff run signoff/lasrc_loop.toml` in the CI run
  on a clean clone of commit 9bea416 (2026-12-25).
- [sweep]: the model_sweep and dac run of `make datasheet-data`, 2026-12-25, on the circuit of
  that commit but for the op-amp's Miller network (2.4 pF and 16 kOhm then, 3.45 pF and 13 kOhm
  now), which sets the V-to-I loop's dynamics and not its settled level. The temperature and
  supply curves are older (see Curves).

| parameter | condition | min | max | unit | basis | run |
|---|---|---|---|---|---|---|
| Frequency at the typical trim code (57) | typ | 15.975 | 15.975 | MHz | extracted loop | CI |
| Frequency at the typical trim code (57) | every corner | 13.632 | 19.852 | MHz | extracted loop | CI |
| Trimmed frequency error | 27 C, 1.2 V, each process corner | -0.154 | 0.138 | % | extracted loop | CI |
| Drift from the 27 C trim | -40 to 85 C, 1.2 V | -0.36 | 1.83 | % | extracted loop | CI |
| Frequency change with supply | 1.08 to 1.32 V, 27 C, trimmed | -0.024 | 0.053 | % | extracted loop | CI |
| Trim step, largest, as share of frequency | every corner | 0.524 | 0.543 | % | schematic (DAC at DC) | CI |
| Trim DAC DNL, largest | every corner | 0.0006 | 0.030 | LSB | schematic (DAC at DC) | CI |
| Trim DAC DNL, largest, 20 mismatch seeds | typ | 0.020 | 0.129 | LSB | schematic (DAC at DC) | CI |
| Trim reach, code 0 against code 57 | every corner | -22.74 | -22.24 | % | extracted loop | CI |
| Trim reach, code 127 against code 57 | every corner | 24.28 | 24.79 | % | extracted loop | CI |
| Untrimmed spread, sigma over mean | typ, code 57, 20 seeds | | 1.33 | % | extracted loop | CI |
| Duty cycle | every corner | 50.85 | 50.98 | % | extracted loop | CI |
| First edge after EN | every corner | 596 | 720 | ns | extracted loop | CI |
| Supply current, running | typ, trimmed to 16 MHz | | 356 | uA | extracted loop | CI |
| Standby current, EN low | every corner | 0.004 | 0.44 | uA | extracted loop | CI |
| Period jitter, rms (estimate from .noise) | every corner | 42 | 48 | ps | extracted loop | CI |
| V-to-I loop phase margin | every corner | 60.7 | 77.5 | deg | schematic | CI |
| VDDL, EN to the loop's enable | every corner | 0.19 | 0.29 | us | schematic (ldo deck) | CI |
| VDDL over 1.08 to 1.32 V | every corner | 0.32 | 0.69 | mV | schematic (ldo deck) | CI |
| Regulator phase margin, hold and running load | every corner | 55.2 | 119.3 | deg | schematic (ldo deck) | CI |
| Model frequency against transistors | code 57, every corner | 0.29 | 0.41 | % | model | CI |
| Model DNL in frequency, all 128 codes | every corner | 0.142 | 0.181 | LSB | model | CI |

Every row of the specification is met at the three corners. The stretch figures are missed:
jitter (30 ps; 42 to 48 ps) and drift within 1.5% (1.83% at fast_hot at 85 C). The jitter
figure is an estimate from .noise, since ngspice has no periodic noise analysis. At the crossings
of the ranges (doc/crossings.md) every figure meets its row but the regulator's start at fast
transistors with slow passives: VDDL good 0.51 us after EN against the plan's 0.3 us, the first
edge 884 ns after EN.

The standby current is taken from a transient that starts from rest with EN low, over its second
microsecond (standby bench). CLK_OUT stays below 6 uV there at every corner.

## Area

The drawn timing loop (capacitor, switches, comparators and latch) measures 25,001 um2, from
signoff's LVS of the drawn core (`signoff run signoff/lasrc_loop.toml`, [CI] run). The
op-amp, V-to-I block, DAC, regulator and level shifter are not drawn yet. `python3 -m lasrc.area
25001` sums the device footprints of their netlists (33,893 um2) and scales them by the drawn
core's own ratio of area to footprint (4.05), which gives about 137,400 um2 more and about
162,400 um2 for the whole macro. The regulator's 72 pF of MOS decoupling and the DAC's regular
unit array should pack closer than the core, so this estimate is high.

## Curves

![Frequency against trim code](frequency_code.png)

Frequency against trim code from the model at each corner ([sweep] run). At typ the model read
-22.16% at code 0 and +24.10% at code 127 against code 57, where the transistors give -22.24% and
+24.28% ([CI] run, range bench). The model's DNL in frequency, 0.14 to 0.18 LSB, is mostly the
curve's own compression: the fixed delays are a larger share of the shorter periods at high codes.

![Trimmed frequency against temperature](frequency_temperature.png)

Trimmed at 27 C and 1.2 V, then moved in temperature at 1.2 V: from the [drift] run of commit
9f53aba, with the timing loop on VDD. The run of `make datasheet-data` on the present circuit
lost two of its fifteen points to signoff's 30-minute time-out while it shared the machine with a
CI run, so this curve was not made again; the [CI] run's drift figures at -40 and 85 C are in the
table above.

![Trimmed frequency against supply](frequency_supply.png)

Trimmed at 1.2 V and 27 C, then moved in supply at 27 C: from the [supply] run of commit 9f53aba,
with the timing loop on VDD, where the frequency moved -1.02% at 1.08 V at slow_cold. With the loop
on VDDL it moves -0.024 to +0.053% over 1.08 to 1.32 V ([CI] run); the curve was not made again.
The dotted lines are the specification's 0.75%.

![Trim DAC DNL](dac_dnl.png)

DNL of every step of the trim DAC, its current measured at DC through a replica of the steering
switch ([sweep] run, schematic).

![The drawn timing loop](lasrc_loop_layout.png)

The drawn timing loop (`make layout-png`).

The curves are written by `make datasheet-plots` (doc/plots.py) from the runs of
`make datasheet-data`.

## Integration

**Supply and reference.** Feed VDD from the core supply with local decoupling. VREF must be
0.40 V; the frequency does not depend on it to first order, since VHR and the charging current
both follow it, but the comparators' and DAC's operating points do. VREF drives only an op-amp
input gate; every bench feeds it through 1 kOhm.

**Enable.** Hold EN low while the supply ramps, and raise it once VDD is within 1.08 to 1.32 V and
VREF has settled. With EN high from power-up (tied to VDD, or rising with it) the oscillator may
fail to start, because the bias start-up pulse comes only from a rising EN, and CLK_OUT can pulse
high during the ramp. The regulator brings VDDL up and raises the loop's enable once VDDL is within
5% of its level (0.19 to 0.29 us after EN at the three corners, 0.51 us at the fast-transistor,
slow-passive crossing), VDDL peaking at 1.04 to 1.11 V on the way; the bias settles, a start-up
timer of about 0.5 us from the loop's enable holds both plates grounded, and the first edge follows
within 0.72 us of EN at every corner (0.88 us at the crossings). With EN low every branch is off,
VDDL is pulled to VSS and CLK_OUT is low.

**Trim.** TRIM[6:0] raises the frequency with the code, by at most 0.55% a step. Code 57 is the
typical die's 16 MHz; the slow process corner trims near code 109 and the fast one near code 11.
Hold the code static while the clock is in use; the trim logic below waits SETTLE tester clocks
after each change before it counts.

**Production trim logic.** rtl/lasrc_trim.sv runs the trim on the tester. It counts CLK_OUT
cycles over WINDOW tester clocks, searches the code by successive approximation from TRIM6 down,
keeping a bit while the count stays at or below the target, then measures the found code and the
next one up and keeps the nearer. It returns the code on trim with done, and the kept code's count.

| port | direction | function |
|---|---|---|
| tclk | input | tester clock, up to 100 MHz |
| rst_n | input | reset, active low, asynchronous |
| start | input | a rising edge starts a search (tclk domain) |
| osc_clk | input | CLK_OUT of the macro |
| target[15:0] | input | expected count for 16 MHz, read at start |
| trim[6:0] | output | code under test, then the kept code |
| done | output | high once the search has ended, until the next start |
| error | output | high with done when a count did not return |
| count[15:0] | output | the kept code's count, 0 after an error |

| parameter | default | meaning |
|---|---|---|
| WINDOW | 128 | tester clocks a measurement window |
| TCLK_HZ | 1,000,000 | tester clock frequency in Hz, for the watchdog |
| SETTLE | 16 | tester clocks between a code change and the window |

The count crosses into the tester's clock domain through a two-flop synchroniser and a toggle,
and saturates at 65,535. If no count returns within WINDOW + 16 + ceil(0.5 us x TCLK_HZ) tester
clocks of the window's opening, the search ends with count 0, done and error, and trim holds the
code it was measuring. A search takes nine measurements.

**Expected count.** Give target = round(16 MHz x WINDOW / f_tclk), as
`lasrc.count.expected_count(window, tclk_hz)` computes it. It refuses a window whose target lies
outside 1,500 to 40,000 counts: below 1,500 one count is more than 0.07% of the frequency, and
above 40,000 a fast die could saturate the counter. WINDOW 128 at 1 MHz gives 2,048 counts
(0.05% a count); at a 100 MHz tester clock use WINDOW 12,800.

The logic has been through the kit's stock OpenROAD flow at TCLK_HZ 100 MHz and WINDOW 12,800
(flow bench): no routing or antenna violation, and positive setup and hold slack at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate, tclk at 10 ns and osc_clk at
20 ns. Every path between the two clocks is bounded to 10 ns of data path and has no hold check,
since the clocks share no edge; the widest, from the held count to the trim register, leaves
3.6 ns to spare at the slow corner.

## Model

model/lasrc_model.sv is a real-number SystemVerilog model of the macro (en, trim[6:0],
clk_out) for system simulation in Icarus or any simulator with `real` support. Each half period
follows the period equation term by term: the charged plate runs on to its peak during its
comparator's and the drivers' delays, the changeover drops the released plate to minus that peak
(less two Ron drops, shared with the plate's own capacitance, plus the changeover's own step), and
the released plate ramps to VHR at (ICH + Ileak) over its capacitance. Name its parameter file
with `+lasrc_params=FILE`; tests/cases/model_params_typ.txt, model_params_slow_cold.txt and
model_params_fast_hot.txt hold the three corners (`make model-params` writes them again).

The parameters come from block simulations at the same corner: ICH for all 128 codes from the DAC
deck; the timing capacitor from the kit's model of the drawn capacitor; and the plate
capacitances, driver delays, Ron and leakage from the loop cell deck on the real plate ramp at
code 57. The comparator delays and the changeover's step on the released plate grow with the
charging current, so the loop cell deck also runs at codes 0 and 127, and the model takes both on
a parabola in ICH through the three codes. Start-up, the output buffer and noise are not
modelled, and the model's duty cycle is taken between the comparators' edges, not at CLK_OUT.
