# Crossings of the operating ranges

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors
with high supply and heat. The crossings below pair them the other way, and pit the transistors
against the passives, so that a block that only works on the diagonal shows up. Each block's
shortest bench ran once at each crossing, on the schematic, outside CI:

```
make crossings
```

which runs `signoff sim crossings/lasrc.toml loop dac cmp loopcell osc` at the five crossings with
no mismatch samples (`--samples 0`), into build/crossings/. The run recorded here was made on
2026-12-25 from the design whose steering switches sit in a well of their own on ICH and whose
V-to-I master and copies are at W/L 6, with CT at 50.6 um; the drawn core's extracted netlist stands
in place of the timing loop's schematic (the crossings configuration includes signoff/lasrc.toml,
so every bench that holds lasrc_loop simulates the extraction; the cmp deck simulates the
comparator's schematic with its estimated wire loads). The run before it, on 2026-12-24 with the
steering switches in the VDD well, left the DAC stack margin at 97 mV (ss_cold_low) and 80 mV
(ss_bcs); an earlier run still, on the first-cut comparator and the loop's schematic, missed the
comparator's gain (332 at ff_hot_low) and delay and the plate leakage at ff_wcs (0.506%). Those
cases now pass.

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
| oscillator at code 57, MHz (osc_corners, 12 to 21) | 15.78 | 19.88 | 19.47 | 18.55 | 14.15 |
| duty, % (47 to 53) | 51.83 | 51.42 | 50.91 | 52.15 | 50.71 |
| first full-swing edge, ns (at most 1000) | 428 | 495 | 446 | 354 | 793 |
| NA/NB gap, ps (at least 0) | 488 | 301 | 184 | 489 | 194 |
| DAC smallest step, LSB (at least 0) | 0.9994 | 0.995 | 0.999 | 0.9998 | 0.993 |
| DAC largest DNL, LSB (at most 0.5) | 0.0006 | 0.026 | 0.001 | 0.0006 | 0.037 |
| DAC largest step, % (at most 0.6) | 0.543 | 0.525 | 0.527 | 0.542 | 0.525 |
| DAC stack margin while running, mV (osc bench) | 121.7 | 169 | 127 | 125.9 | 151 |
| DAC stack margin at DC through a PA replica, mV (dac_headroom, at least 100) | 122.0 | 169 | 127 | 121.6 | 151 |
| loop phase margin, deg (at least 45) | 64.5 | 47.7 | 54.5 | 58.0 | 68.9 |
| loop step overshoot, % | 1.3 | 17.4 | 9.6 | 6.4 | 0 |
| plate leakage, % of ICH (plate_leakage, at most 0.5) | 0.003 | 0.24 | 0.009 | 0.003 | 0.30 |
| Ron term, % of T (ron_term, at most 2) | 1.44 | 1.93 | 1.12 | 1.53 | 1.29 |
| comparator delay in the loop, ns | 0.94 | -0.05 | 0.66 | 1.23 | -0.74 |
| driver delay in the loop, ns | 1.05 | 0.67 | 0.43 | 1.05 | 0.47 |
| comparator gain (comparator_gain, at least 400) | 7,535 | 6,860 | 13,348 | 6,687 | 11,162 |
| comparator delay, cmp deck, ns (comparator_delay, at most 0.8) | 0.11 | -0.08 | 0.28 | 0.67 | -2.61 |

A negative comparator delay is an edge before the ramp reaches VHR: the slope lead, set by an
rppd and a cap_cmim, is largest with the slow passives (ff_wcs) and smallest with the fast ones.

## What failed

Nothing in this run: the oscillator started and ran at every crossing, and every figure meets
its row. The thinnest are the loop's phase margin at ff_hot_low (47.7 degrees against 45, 56.7
before the V-to-I master went to W/L 6) and the Ron term there (1.93% against 2%).

The DAC stack margin of the run before (97 mV at ss_cold_low, 80 mV at ss_bcs) is closed by the
steering switches' own well: PA's Vsg no longer carries the body effect of a VDD well, so the
ICH node, and with it the cascode's drain, sits about 50 mV lower at ss (doc/failures.md, "DAC
stack margin at the crossings").
