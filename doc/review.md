# Review table

Each finding of the design review (doc/design_review.rst) with the test or run that shows it, and
its state after the CI run of 2026-12-24 (`bash .ci/run` on a clean clone). "Open" means the covering test exists and does not pass yet, or
does not exist yet; such rows also stand in signoff/pending.

| id | covered by | state |
|---|---|---|
| R1 | loopcell bench: leak_pct and ron_term_pct at every corner; drift row at fast_hot | closed on the schematic: leakage at most 0.43% of ICH and Ron term at most 1.40% of T (fast_hot); drift -1.28% to +0.91% at fast_hot |
| R2 | dac_unit bench (20 seeds, sigma/mean row dac_unit_sigma); dac_monotonic_mc, dac_dnl_mc, dac_step_mc | open: the 20-seed DAC rows pass (smallest step 0.86 LSB, DNL 0.14 LSB, step 0.567%), but the unit's sigma/mean is 0.751% against 0.75% (signoff/pending) |
| R3 | dac bench at every corner, output through a PA replica into 0 V (margin_mv, row dac_headroom); osc bench dac_margin_mv while running | open: the least margin is 75 mV at slow_cold against 100 mV, though the stack stays saturated (signoff/pending) |
| R4 | trim bench: trimmed code and error at every corner; osc_typ | closed on the schematic: trimmed codes 57 (typ), 108 (slow_cold) and 10 (fast_hot), errors within 0.18%; 16.03 MHz at code 57 |
| R5 | osc bench: gap_ps at every corner; supply row | closed on the schematic: gap at least 102 ps (fast_hot); the supply row is open for other causes (R6) |
| R6 | supply row; loopcell bench: inj_mv at every corner | open: -0.82% at 1.08 V at slow_cold after two attempts; inj_mv 11.2 to 12.0 mV over the corners (signoff/pending) |
| R7 | model_agreement row | open: the model is not built yet (signoff/pending) |
| R8 | wall time of each configuration, printed by .ci/run | closed: signoff run took 848 s of wall time on 8 cores in the CI run |
| R9 | cocotb cases for a dead oscillator, a wrapping count and a wrong tester clock; tests of the expected-count procedure | open: the trim logic is not built yet (signoff/pending) |
| R10 | loop bench: pm_deg by Tian's double injection at VG, overshoot_pct from a step | closed on the schematic: 70 to 80 degrees, overshoot at most 0.09% |
| R11 | the faults check of signoff: R1 and R2 swapped in lasrc_vi must fail osc_typ | closed: the swapped string gives 5.71 MHz and fails osc_typ |
| S1 | logic bench at a 100 MHz tester clock with a slow oscillator | open: the trim logic is not built yet (signoff/pending) |
| D1 | dac bench margin_mv at slow_cold; osc_corners | open with R3: 75 mV of margin at slow_cold; osc_corners met (13.39 to 19.31 MHz) |
