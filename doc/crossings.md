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
2026-12-24 from the design at commit 8d00231: the comparator with its slope lead, and the drawn
core's extracted netlist in place of the timing loop's schematic (the crossings configuration
includes signoff/lasrc.toml, so every bench that holds lasrc_loop simulates the extraction; the
cmp deck simulates the comparator's schematic with its estimated wire loads). An earlier run, on
the first-cut comparator and the loop's schematic, missed the comparator's gain (332 at
ff_hot_low) and delay and the plate leakage at ff_wcs (0.506%); those cases now pass.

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
| oscillator at code 57, MHz (osc_corners, 12 to 21) | 15.87 | 19.97 | 19.58 | 18.64 | 14.25 |
| duty, % (47 to 53) | 51.85 | 51.42 | 50.92 | 52.17 | 50.72 |
| first full-swing edge, ns (at most 1000) | 429 | 495 | 446 | 355 | 793 |
| NA/NB gap, ps (at least 0) | 489 | 302 | 184 | 490 | 194 |
| DAC smallest step, LSB (at least 0) | 0.9996 | 0.994 | 0.999 | 0.999 | 0.992 |
| DAC largest DNL, LSB (at most 0.5) | 0.0004 | 0.028 | 0.001 | 0.001 | 0.038 |
| DAC largest step, % (at most 0.6) | 0.540 | 0.524 | 0.527 | 0.542 | 0.524 |
| DAC stack margin, mV (dac_headroom, at least 100) | **97.3** | 124 | 127 | **80.1** | 151 |
| loop phase margin, deg (at least 45) | 70.4 | 56.7 | 66.8 | 64.6 | 75.5 |
| loop step overshoot, % | 0.33 | 9.2 | 0 | 2.7 | 0 |
| plate leakage, % of ICH (plate_leakage, at most 0.5) | 0.003 | 0.24 | 0.010 | 0.003 | 0.30 |
| Ron term, % of T (ron_term, at most 2) | 1.44 | 1.93 | 1.12 | 1.53 | 1.30 |
| comparator delay in the loop, ns | 0.94 | -0.05 | 0.66 | 1.23 | -0.77 |
| driver delay in the loop, ns | 1.05 | 0.67 | 0.43 | 1.05 | 0.47 |
| comparator gain (comparator_gain, at least 400) | 7,535 | 6,860 | 13,348 | 6,687 | 11,162 |
| comparator delay, cmp deck, ns (comparator_delay, at most 0.8) | 0.11 | -0.08 | 0.28 | 0.67 | -2.61 |

A negative comparator delay is an edge before the ramp reaches VHR: the slope lead, set by an
rppd and a cap_cmim, is largest with the slow passives (ff_wcs) and smallest with the fast ones.

## What failed

- The DAC stack margin falls to 97 mV at ss_cold_low and 80 mV at ss_bcs. The fast passives
  raise Iref and with it ICH to 30.8 uA, while the slow transistors need the most Vdsat; the stack
  stays saturated, but with less than the 100 mV that dac_headroom asks. This is listed in
  signoff/pending as crossing_dac_headroom.

Nothing stopped working: the oscillator started and ran at every crossing.
