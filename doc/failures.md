# Design failures

Each failure met while the design was built, with its cause and its fix. Figures name the run
that showed them.

## PA replica in the V-to-I master branch

What failed: the plan put a replica of the steering switch PA between the master's cascode and
the rppd string, so that master and DAC drains would match. At slow_cold this needs VFB (0.40 V)
plus the replica's Vsg (about 0.75 V), 1.15 V, above the 1.08 V supply, before the master and its
cascode get any headroom (hand calculation from the kit's PMOS curves at ss and -40 C).

Cause: PA works as a common-gate device with its gate at VSS, so its source sits a full Vsg above
its drain, and the master branch ends at 0.40 V rather than near 0 V as the plates do.

Fix: the replica moved to the DAC master's branch in lasrc_vi, which ends in an NMOS sink near
VSS, so the DAC master's cascode drain sits where ICH sits. The V-to-I master keeps its master
and cascode only; both it and the DAC units are cascoded, so their own drains do not move.

## Untrimmed frequency low at the typical trim code

What failed: the first whole-oscillator run (`signoff sim signoff/lasrc.toml osc --corner typ`)
gave 14.89 MHz at code 57, below the 15.68 MHz floor of osc_typ.

Cause: the timing capacitor was sized from T = 4 CT VHR / ICH alone; the comparator and driver
delays, the Ron drop and the bottom-plate capacitance of CT lengthen the period by about 7%.

Fix: CT was set to 3.73 pF (49.9 um square) for the measured 27.5 uA at code 57; the same run
then gave 16.01 MHz.

## DAC bias line too slow to settle

What failed: VBD, loaded by every unit gate of the DAC (about 55 pF with the base and master drawn
like the units), settled far beyond 0.4 us at slow_cold with a 10 uA master (bias-chain start-up
transients at slow_cold, run by hand). A W2/L10 unit alone has a settling floor of about 85 ns.

Cause: long-channel devices are slow for their current, and the base and master carried most of
the gate area while needing no matching.

Fix: base and master were built from W1/L2 fingers at the units' current density (a tenth of the
gate area; ICH(57)/Iref moved 0.10% from -40 to 85 C at typical), the master current raised to
20 uA, and a start-up boost added: for about 250 ns after EN a fourfold diode at the master's
current density drives VBD through a transmission gate. VBD then settled, with ICH within 1%, in
272 ns at typ and 384 ns at slow_cold (hand runs of the bias chain's start-up, not kept in the
project; the osc bench's start-up row covers it).

## Start-up boost errors

What failed: the boost first landed VBD 10% off, and its turn-off kicked VBD by 5 to 9% (hand runs
of the bias chain's start-up).

Cause: the boost diode was built from wide fingers, which behave unlike the master's narrow ones;
it was switched at its source, whose charge then dumped into VBD; and its current sink shared the
NMOS bias lines, so switching it dipped every sink.

Fix: W1 fingers like the master, a node of its own behind a transmission gate (widened to 40 um,
since at slow_cold its gate drive is only about 0.5 V), and bias lines of its own.

## ICH drifting with temperature

What failed: ICH(57)/Iref moved 1% from 27 to 85 C at typical (hand DC runs of the bias chain).

Cause: the cascode of the wide-swing NMOS reference left saturation when hot.

Fix: a plain diode reference with the sink cascodes biased by a stacked diode pair; the ratio then
moved 0.10% over -40 to 85 C.

## Power-down transients stopped

What failed: ngspice stopped with 'timestep too small' on EN falling (hand power-down runs).

Cause: several DAC nodes floated between off devices.

Fix: clamps to VSS on every DAC branch node, ICH and the dump node, with L = 0.13 um, since
long-channel clamps leaked 7% of bit 0 at fast_hot.

## Op-amp ringing

What failed: the V-to-I loop oscillated with a 5 kOhm nulling resistor, and had 44 degrees of
phase margin with 1.4 pF of Miller capacitance (hand runs of the loop bench).

Cause: the V-to-I stage adds a gain of about 4 inside the loop.

Fix: 2.4 pF with about 13 kOhm; in the CI run the loop bench gave 77 degrees at typ, 80 at
slow_cold and 70 at fast_hot.

## Comparator trip level moving with supply

What failed: early comparators moved their trip level by 3 to 5 mV from 1.08 to 1.32 V (hand DC
sweeps of the comparator).

Cause: the conversion to a single-ended signal came early in the chain, where supply moves the
two sides unequally.

Fix: the chain stays symmetric until the push-pull output; the trip then moved 0.14 mV.

## Start-up timer spread

What failed: a Schmitt-trigger hold timer spread its release by 1.76 times between corners (hand
start-up runs of the loop).

Cause: its thresholds move with the corner as the RC does.

Fix: an rppd and cap_cmim RC (0.52 us) into a detector with a strong PMOS and a weak NMOS, which
trips near VDD - |Vtp|. In the CI run the first full-swing edge came 499 to 532 ns after EN over
the three corners (osc bench).

## Comparator speed, current and offset

What failed: the first-cut comparator's delay was 1.09 ns at typ against the plan's 0.8 ns (cmp
bench, first full `signoff run`), its delay moved 72 ps over supply against 40 ps, it draws about
110 uA against 60 uA, and its trip level spreads 12.7 mV (1 sigma, 20 seeds of the cmp deck at
typ), which with two comparators spreads the untrimmed frequency by 6.6 to 8.4%.

Cause: a small input pair (W3/L0.13) and small first loads set the offset; four gain stages,
each costing 0.15 to 0.4 ns at this current, set the delay.

Second attempt, an offset-first redesign (not taken): an input pair of three W16/L0.5 ng=4
instances a side, bulk at VDD, with PMOS cascodes (gate at VSS) into rppd loads of 29 kOhm; a
slope feed-forward pair with separate 2.5 uA tails and a 216 fF cap_cmim between its sources,
which injects the plate's slope into the cascode sources; a second PMOS stage into rppd loads; a
third into NMOS diodes cross-coupled at 2/3; and the first cut's symmetric push-pull output.
On the cmp deck with the real latch load and a 7.5 mV/ns ramp (`signoff sim signoff/lasrc.toml
cmp`, run by hand on that design) it gave a trip-level sigma of 1.26 mV over 20 seeds at typ,
gain 839 to 920, 50 to 61 uA, a trip level moving 0.10 mV and a delay moving 34 ps at most over
1.08 to 1.32 V, but a delay of 2.86 ns at typ, 2.60 at slow_cold and 3.34 at fast_hot. In the whole
oscillator (osc bench, typ) it ran at 14.39 MHz, spread 1.55% over 20 seeds, and the range bench
at fast_hot gave f(code 0) 19.25% below the typical trim code, which misses the locked
trim_range_low row (at most -20%). Without the feed-forward its delay was 4.2 ns; a larger
feed-forward cap brought it to 1.0 to 1.3 ns but gave the delay 0.5 to 0.7 ns of drift over -40
to 85 C. The first stage's nodes (10 to 25 fF, 5 to 10 uA a side) cost 0.4 to 0.7 ns each. A parameter search of a cascoded
resistor-loaded first stage followed by the first cut's stages (run by hand, 40 candidates at
typ) found nothing faster than 2.0 ns below 100 uA.

Third attempt, a parameter search of resistor-loaded stages without feed-forward (run by hand
on a copy of the cmp deck with the SETB wire's 40 fF added): the offset fell to about 1 mV, but
the delay stayed at 2.0 to 2.6 ns. A chain of linear stages lags a ramp by about e ln(G)/w, where
G is the gain it needs at the decision and w the gain-bandwidth of one stage; with the 20 to
100 fF that a matched first stage puts on its nodes, w is about 1.5e10/s at these currents, so
no such chain reaches 0.8 ns.

Fourth attempt: the lag is cancelled by a slope lead whose time constant is passive. A second
pair compares the plate with a copy delayed through an rppd and a cap_cmim, and its output adds to
the first loads as if the plate were a fixed time ahead; on a slow ramp it adds nothing, so the
trip level keeps the main pair's accuracy. The first version (a 15 uA lead pair against a 30 uA
main pair, a 9 ns copy) met every comparator row on its own deck, but its lead pair saw 45 to
90 mV between plate and copy and compressed, so its lead shrank as the ramp steepened (delay
0.27 ns at 5 mV/ns, 0.82 ns at 10 mV/ns, hand runs at typ). In the drawn core at fast_hot this
cost the high codes as much reach as it gained, and the range bench gave f(code 0) 19.80% below
the typical trim code against the locked 20%.

Fix, fifth attempt: the lead pair is made the main pair's twin (20 uA each, three W16/L0.5 ng=2
instances a side) and the copy trails by only about 20 mV, so the lead pair stays linear and its
lead moves neither with the slope nor with temperature (0.20, 0.31 and 0.27 ns at -40, 27 and
85 C at typ, hand runs with the extracted wire loads). The third stage got 20 uA and half
cross-coupling, which took the wiring's lag out of it. On the cmp deck with the extraction's wire
loads on its nodes (`signoff run signoff/lasrc.toml`, 2026-12-24) the comparator meets gain,
delay and offset at every corner (see the README). It draws 104 to 127 uA against the plan's
60 uA; the whole oscillator draws 384 uA at typ against 400 uA.

## Whole-oscillator transients stopping at fast_hot

What failed: in the first full `signoff run`, the start-up run of the osc bench at fast_hot
stopped at 1.12 us and a supply run at fast_hot and 1.32 V stopped at 61 ns, both with 'timestep
too small' at node vdd.

Cause: the integration method. With Gear's method ngspice cut the step to nothing at an
edge; the same decks ran through with the trapezoidal rule, and also with half the maximum step.

Fix: the whole-oscillator decks of the command benches use the trapezoidal rule
(lasrc/bench.py). The bench supply also got 100 pF of decoupling beside the macro, as on a chip.

## Supply sensitivity of the timing loop (open)

What failed: in the first full `signoff run`, the frequency at the trimmed code moved -1.10% at
1.08 V and +0.80% at 1.32 V at slow_cold, and -0.77% and +0.57% at typ, against +-0.75%.

Cause: the comparator and switch-driver delays, about 5% of the period, fall as the supply rises;
the driver delay alone went from 0.74 to 0.49 ns over 1.08 to 1.32 V at typ (loopcell bench).

Fix, second attempt: the latch takes SETB and RSTB straight from the comparators, with the start-up
hold folded into its NAND gates, which removes two gates from the path to the switch gates; the
comparator's output stage was made three times wider to drive the latch and drivers directly,
and CT was set to 3.67 pF to re-centre. With the output stage at its old size the comparator
became 0.44 ns slower per edge, since a slow edge on SETB slowed every gate it fed. Hand runs
of `signoff sim` then gave -0.59% and +0.44% at typ, and -0.82% and +0.63% at slow_cold: typ
met, slow_cold at 1.08 V still short, and the comparator delay rose from 1.09 to 1.23 ns at typ.
The next step is a comparator whose delay is smaller or flat over supply, or the separate rail
for the switch drivers that the plan names as its fallback.

## Jitter estimate without an operating point at slow_cold

What failed: in the CI run the jitter deck found no operating point at slow_cold ('trouble with
node en'), so the stretch row had no value there.

Cause: the deck's own options (itl1=1000, gminsteps=50), added while its noise runs were being
set up, sent the first operating point down a path that failed at slow_cold only.

Fix: the options were taken out, and the deck now takes the loop's CT (3.67 pF; it still held the
earlier 4.0 pF); the CI run then gave 57 ps at typ, 50 ps at slow_cold and 65 ps at fast_hot.

## Supply sensitivity, third attempt (open)

What failed: with the comparator and drivers unchanged, the supply bench at slow_cold still gave
-0.757% at 1.08 V and +0.517% at 1.32 V against +-0.75% (`signoff sim signoff/lasrc.toml supply
--corner slow_cold`, run by hand after the bias chain was rebuilt; trimmed code 100).

Cause: before the rebuild, ICH(57) moved 0.54% over 1.08 to 1.32 V at typ because the DAC master's
NMOS sink let its drain move 11 mV as VBD followed VDD (DC runs of the bias chain by hand). The
rebuilt DAC reference (a W8/L16 pair, cascoded like its sink) holds ICH within 0.16% over the
supply at slow_cold (loopcell bench), which took the supply row from -0.82% to -0.757%. What is
left is the driver delay, which falls from 0.81 to 0.52 ns, and the comparator delay, which falls
by 92 ps, over 1.08 to 1.32 V at slow_cold; the Ron term moves the other way (1.40 to 0.98% of T).

Fix: not yet. The third attempt is recorded here; the row stands in signoff/pending with its best
figure. A faster, flatter switch driver or the drivers' own rail remain.

## Drawn core slower than its schematic

What failed: with the drawn core's extraction in place of the schematic, the oscillator ran at
14.80 MHz at the typical trim code against 16.54 MHz on the schematic, the comparator delay in the
loop rose from 1.39 to 2.89 ns and the driver delay from 0.51 to 0.88 ns (loopcell and osc benches
at typ on a scratch copy with the layout key set). The range bench at fast_hot on the extraction
gave -20.10% against the locked -20%, before any re-centring; re-centred, the fixed delays would
take it past the limit.

Cause: wire capacitance on the first-cut comparator's inner nodes, 6 to 10 fF each against a few
fF of device capacitance, and about 39 fF on each of SETB and RSTB. Removing the wire capacitance
of all comparator nodes from the extraction (core bench) raised the frequency from 15.54 to
16.84 MHz.

Fix: the rows of the drawing share x positions, devices stand against the routing channel, the
switch nets leave through Metal5 and the later comparator stages are multi-finger devices; then
the comparator was rebuilt with a slope lead (see "Comparator speed, current and offset") whose
delay does not depend on how fast its inner nodes are, and its schematic carries the extraction's
node totals as estimated wire loads. The extraction now replaces the schematic in every bench of
signoff/lasrc.toml, CT was re-centred on it (50.4 um, 16.10 MHz at code 57 at typ), and the
grounding switches were widened to 13 um, since the faster loop put the Ron term at 2.09% of T at
fast_hot in the core bench. Whole-oscillator transients on the extraction take about 2.3 times as
long as on the schematic (100 s against 43 s for the loopcell deck, run by hand side by side).

## Supply sensitivity on the drawn core (open)

What failed: with the extraction in place of the schematic, the supply bench at slow_cold gave
-1.10% at 1.08 V and +0.65% at 1.32 V against +-0.75% (`signoff run signoff/lasrc.toml`,
2026-12-24); the same circuit gave -0.63% and +0.37% on its schematic.

Cause: the drawn switch drivers are slower than their schematic. In the loop at slow_cold the
driver delay is 1.05 ns on the extraction against 0.36 ns on the schematic (loopcell bench), and
it falls as the supply rises. The comparator's own delay is nearly flat over supply.

Fix: not yet. The drivers' own rail, named by the plan as the fallback, or drivers drawn beside
the switches with short gate wires remain.

## Bias chain and DAC rebuild

What failed, one after another while the chain was rebuilt for matching (hand runs of the dac,
dac_unit, loop and osc benches):
- A V-to-I master of W32/L4 took the loop's phase margin to 34 degrees at fast_hot; at W/L 2 it
  left saturation at slow_cold. W12/L4 (W/L 3, strong inversion) gives 64 to 76 degrees.
- An uncascoded NMOS reference facing the cascoded sink set ICH 3% low at slow_cold (Vds 0.3 V
  against 0.51 V): the reference is now cascoded like its sink.
- The start-up boost never fired from rest, because the boost timer's capacitor started near 0 V
  and "delayed EN" was already high: the capacitor is now held at VDD while EN is low.
- A boost diode at the master's exact density landed VBD 10 mV high at slow_cold (ICH -25% at the
  release of the hold), from the Vgs offset between L2 and L4 fingers: 380 fingers split the error
  to -2.3% (slow_cold) and +1.4% (typ), within 1% by about 720 ns.
- Steering switches dropped 13 to 37 mV and the unit and cascode margins were unequal: the switches
  were widened to 0.5 um a unit and the cascode bias rebalanced for equal margins at slow_cold.

