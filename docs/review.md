# Review table

Each finding of the design review (doc/design_review.rst) with the test or run that shows it, and
its state after the last CI run. "Open" means the covering test exists and does not pass yet, or
does not exist yet; such rows also stand in signoff/pending.

| id | covered by | state |
|---|---|---|
| R1 | loopcell bench: leak_pct and ron_term_pct at every corner; drift row at fast_hot | STATE_R1 |
| R2 | dac_unit bench (20 seeds, sigma/mean row dac_unit_sigma); dac_monotonic_mc, dac_dnl_mc, dac_step_mc | STATE_R2 |
| R3 | dac bench at every corner, output through a PA replica into 0 V, margin_mv | STATE_R3 |
| R4 | trim bench: trimmed code and error at every corner; osc_typ | STATE_R4 |
| R5 | osc bench: gap_ps at every corner; supply row | STATE_R5 |
| R6 | supply row; loopcell bench: inj_mv at every corner | STATE_R6 |
| R7 | model_agreement row | open: the model is not built yet (signoff/pending) |
| R8 | wall time of each configuration, printed by .ci/run | STATE_R8 |
| R9 | cocotb cases for a dead oscillator, a wrapping count and a wrong tester clock; tests of the expected-count procedure | open: the trim logic is not built yet (signoff/pending) |
| R10 | loop bench: pm_deg by Tian's double injection at VG, overshoot_pct from a step | STATE_R10 |
| R11 | the faults check of signoff: R1 and R2 swapped in lasrc_vi must fail osc_typ | STATE_R11 |
| S1 | logic bench at a 100 MHz tester clock with a slow oscillator | open: the trim logic is not built yet (signoff/pending) |
| D1 | dac bench margin_mv at slow_cold; osc_corners | STATE_D1 |
