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
2026-12-24 from the design at commit 50aa736: the first-cut comparator, the rebuilt bias chain and
DAC, and the loop's wire loads from the kit's figures (A 10 fF, B 33 fF), before they were raised
to the drawn core's extracted totals.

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
| oscillator at code 57, MHz (osc_corners, 12 to 21) | 16.41 | 19.88 | 20.52 | 19.83 | 13.81 |
| duty, % (47 to 53) | 50.75 | 50.53 | 50.32 | 50.92 | 50.22 |
| first full-swing edge, ns (at most 1000) | 417 | 487 | 439 | 344 | 785 |
| NA/NB gap, ps (at least 0) | 247 | 158 | 98 | 247 | 101 |
| DAC smallest step, LSB (at least 0) | 0.9996 | 0.994 | 0.999 | 0.999 | 0.992 |
| DAC largest DNL, LSB (at most 0.5) | 0.0004 | 0.028 | 0.001 | 0.001 | 0.038 |
| DAC largest step, % (at most 0.6) | 0.543 | 0.524 | 0.527 | 0.542 | 0.524 |
| DAC stack margin, mV (dac_headroom, at least 100) | 97.3 | 124 | 127 | **80.1** | 151 |
| loop phase margin, deg (at least 45) | 70.4 | 56.7 | 66.8 | 64.6 | 75.5 |
| loop step overshoot, % | 0.33 | 9.2 | 0 | 2.7 | 0 |
| plate leakage, % of ICH (plate_leakage, at most 0.5) | 0.045 | 0.43 | 0.15 | 0.041 | **0.506** |
| Ron term, % of T (ron_term, at most 2) | 1.52 | 1.78 | 1.17 | 1.65 | 1.22 |
| comparator delay in the loop, ns | 1.50 | 1.27 | 1.12 | 1.37 | 1.45 |
| driver delay in the loop, ns | 0.78 | 0.49 | 0.34 | 0.75 | 0.38 |
| comparator gain (comparator_gain, at least 400) | 583 | **332** | 703 | 583 | **388** |
| comparator delay, cmp deck, ns (comparator_delay, at most 0.8) | **1.33** | **1.18** | **1.04** | **1.33** | **1.13** |

## What failed

- The DAC stack margin falls to 97 mV at ss_cold_low and 80 mV at ss_bcs. The fast passives
  raise Iref and with it ICH to 30.8 uA, while the slow transistors need the most Vdsat; the stack
  stays saturated, but with less than the 100 mV that dac_headroom asks.
- The plate leakage reaches 0.506% of ICH at ff_wcs: the slow passives lower ICH to 24.7 uA while
  the fast, hot switches leak most.
- The comparator's gain falls to 332 at ff_hot_low and 388 at ff_wcs, and its delay misses
  0.8 ns at every crossing, as it does at the sign-off corners.

Each of these is listed in signoff/pending under its own key (crossing_dac_headroom,
crossing_plate_leakage, crossing_comparator_gain); the comparator's delay stands there already as
comparator_delay. Nothing stopped working: the oscillator started and ran at every crossing, and
the op-amp loop settled with at least 56.7 degrees of phase margin.
