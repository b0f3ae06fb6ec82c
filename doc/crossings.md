# Crossings of the operating ranges

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors
with high supply and heat. The crossings below pair them the other way, and pit the transistors
against the passives, so that a block that only works on the diagonal shows up. Each block's
shortest bench ran once at each crossing, on the schematic, outside CI:

```
make crossings
```

which runs `signoff sim crossings/lasrc.toml loop dac cmp loopcell osc ldo` at the five crossings
with no mismatch samples (`--samples 0`), into build/crossings/. The run recorded here was made on
2026-12-25 from the design with the whole timing loop on VDDL from lasrc_ldo (72 pF of
decoupling, a 350 um pass device) and lasrc_out back to VDD, CT at 50.4 um, and the op-amp's
Miller network at 3.45 pF and 13 kOhm; the drawn core's extracted netlist stands in place of the
timing loop's schematic (the crossings configuration includes signoff/lasrc.toml, so every bench
that holds lasrc_loop simulates the extraction; the cmp deck simulates the comparator's schematic
with its estimated wire loads, in that run on lasrc_ldo; the deck has since gone back to a
source at VDDL's level, since the regulator's mismatch entered the comparator's offset). The osc bench starts the regulator at the loop's
running load, as every whole-oscillator run does (README, Benches). The run before it, the same
day with the op-amp's Miller network at 2.4 pF and 16 kOhm, gave the V-to-I loop 38.8 degrees at
ff_cold_high (doc/failures.md, "V-to-I loop at the fast, cold, high-supply crossing"); its
oscillator frequencies lay within 0.07% of those below and its first edge at ff_wcs came at 861 ns;
its other figures are not compared here. Earlier runs, with the loop on VDD, are in the git
history of this file.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold_high | ff | 1.32 V | -40 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

Every figure is from that run. Rows judged at the typical corner alone (osc_typ) are not
repeated here; the frequencies show where the trim has to take each crossing.

| figure (row, limit) | ss_cold_low | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| oscillator at code 57, MHz (osc_corners, 12 to 21) | 15.84 | 19.85 | 19.32 | 18.63 | 14.38 |
| duty, % (47 to 53) | 51.14 | 50.84 | 50.87 | 51.32 | 50.62 |
| first edge after EN, ns (startup, at most 1000) | 641 | 653 | 496 | 567 | 884 |
| NA/NB gap, ps (at least 0) | 364 | 208 | 215 | 364 | 208 |
| VDDL's movement over the measured window, mV (vddl_settle, at most 1) | 0.021 | 0.027 | 0.119 | 0.013 | 0.304 |
| DAC smallest step, LSB (at least 0) | 0.999 | 0.994 | 0.999 | 0.999 | 0.992 |
| DAC largest DNL, LSB (at most 0.5) | 0.001 | 0.026 | 0.001 | 0.001 | 0.036 |
| DAC largest step, % (at most 0.6) | 0.543 | 0.525 | 0.526 | 0.542 | 0.524 |
| DAC stack margin while running, mV (osc bench) | 121.7 | 169.0 | 127.2 | 129.1 | 150.9 |
| DAC stack margin at DC through a PA replica, mV (dac_headroom, at least 100) | 122.0 | 169.3 | 127.3 | 121.6 | 151.0 |
| ICH's change over 1.08 to 1.32 V, % (ich_supply, at most 0.05) | 0.013 | 0.027 | 0.011 | 0.013 | 0.009 |
| V-to-I loop phase margin, deg (at least 45) | 72.1 | 49.4 | 61.8 | 65.5 | 74.1 |
| V-to-I loop step overshoot, % | 0 | 15.7 | 4.3 | 2.4 | 0 |
| plate leakage, % of ICH (plate_leakage, at most 0.5) | 0.005 | 0.26 | 0.011 | 0.005 | 0.28 |
| Ron term, % of T (ron_term, at most 2) | 1.20 | 1.48 | 1.14 | 1.28 | 1.28 |
| comparator gain (comparator_gain, at least 400) | 5,103 | 4,960 | 6,092 | 4,457 | 5,369 |
| comparator delay, cmp deck, ns (comparator_delay, at most 0.8) | 0.10 | -0.24 | 0.29 | 0.66 | -3.13 |
| lasrc_ldo phase margin, hold and running load, deg (ldo_stability, at least 45) | 100.9, 112.1 | 109.0, 107.2 | 50.4, 50.3 | 93.7, 103.4 | 59.9, 60.0 |
| VDDL over 1.08 to 1.32 V, mV (ldo_line, at most 2) | 0.32 | 0.69 | 0.27 | 0.32 | 0.74 |
| VDDL's dip on an edge, mV (ldo_dip, at most 10) | 8.84 | 8.56 | 8.34 | 8.85 | 8.61 |
| EN to EN_L, us (ldo_start, at most 0.3) | 0.274 | 0.248 | 0.143 | 0.260 | **0.510** |
| VDDL's peak in the start, V | 1.048 | 1.014 | 1.129 | 1.052 | 1.001 |
| pass device's saturation margin at the running load, mV | -34 | -79 | 209 | -34 | 167 |

A negative comparator delay is an edge before the ramp reaches VHR: the slope lead, set by an
rppd and a cap_cmim, is largest with the slow passives (ff_wcs) and smallest with the fast ones.
The pass device works in triode at the low-supply crossings (81 mV of dropout against a vdss of
about 87 mV at -40 C); VDDL holds there all the same (ldo_line).

## What failed

lasrc_ldo's start at ff_wcs: VDDL is good 0.51 us after EN against the plan's 0.3 us, since the
worst-case passives lower its resistor-set bias and with it the amplifier and the preset; the
oscillator's first edge still comes 884 ns after EN, inside the 1 us of the startup row. It stands
in signoff/pending as ldo_crossings. Every other figure meets its row at every crossing. The
thinnest are the V-to-I loop's phase margin at ff_hot_low (49.4 degrees against 45), the
regulator's phase margin at ff_cold_high (50.3 degrees) and the Ron term at ff_hot_low (1.48%
against 2%).
