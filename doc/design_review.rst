Design review
=============

The plan of lasrc was reviewed before any circuit was drawn, by reading and hand calculation
against the specification and the locked limits. Each row below is a failing case that the review
showed, the fix taken into the plan, and the test or run that shows it closed. Where the state of
that test is kept is the project's review table (docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot the released plate sits 0.15 V below the off grounding NMOS's gate and bulk, so
       its subthreshold leakage reaches 1 to 5% of ICH, which no model term holds.
     - High
     - VHR lowered to 0.10 V; NA/NB width from the product of Ron share and leakage share; leakage
       at most 0.5% of ICH and the Ron term at most 2% of T.
     - loopcell bench (leak_pct, ron_term_pct); drift row at fast_hot
   * - R2
     - Units matched to 1.5% fail the 20-seed step row at the carries 7-8, 15-16 and 31-32.
     - High
     - Unit sigma(I)/I at most 0.75%, unit width at least 1 um, every unit its own instance.
     - dac_unit bench over 20 seeds; dac_*_mc rows
   * - R3
     - The DAC output sits at the Vsg of the common-gate steering switch (0.75 V at slow_cold),
       not at the plate, so a bench holding it at VHR shows headroom the DAC never has.
     - High
     - DAC bench drives its output through a replica of PA into 0 V; DAC stack saturated with
       0.1 V to spare at slow_cold.
     - dac bench at slow_cold (margin_mv)
   * - R4
     - With code 64 as the typical point, the slow corner needs code 118 or more and cannot reach
       16 MHz if the typical point sits 3% low.
     - High
     - Typical trim code 57; the osc_typ row holds the typical corner within 2% at that code.
     - trim bench (code at each corner); osc_typ
   * - R5
     - The NAND latch's outputs overlap by 30 to 40 ps, so both grounding switches short CT and
       lose about 16% of VHR at each flip.
     - Medium
     - NA/NB drivers break-before-make, PA/PB drivers make-before-break.
     - osc bench (gap_ps) at every corner; supply row
   * - R6
     - Switch charge and Ron move with supply by about 0.4% of T, against an unsigned budget of 1%.
     - Medium
     - Supply budget written with signs; a separate rail for the switch drivers as fallback.
     - supply row; loopcell bench (inj_mv)
   * - R7
     - The model's equation had no injection, leakage, measured Ron or driver delay, which are
       several percent of T at fast_hot.
     - Medium
     - Each half period is CT_eff(Vtrip - Vstart)/(ICH + Ileak) + td_cmp + td_drv, with start
       level, leakage and driver delay from the loopcell bench.
     - model_agreement row at every corner
   * - R8
     - A full search repeated in trim, drift and supply costs about 54 whole-circuit transients a
       corner, far beyond the CI time.
     - Medium
     - Full search in the trim bench only; drift and supply predict the code from two periods and
       the DC DAC table and try one neighbour; transients start from an operating point.
     - wall time of each configuration, printed by CI
   * - R9
     - The trim logic hangs without an oscillator, and a 16-bit count wraps on a long window.
     - High
     - Watchdog ending a measurement with count 0, done and error; saturating counter; WINDOW a
       parameter; the expected-count procedure refuses targets outside 1,500 to 40,000.
     - cocotb cases for a dead oscillator, a wrapping count and a wrong tester clock
   * - R10
     - A loop break at VG leaves the op-amp output unloaded, so the phase margin reads high.
     - Medium
     - DAC biased from its own master, off VG; loop gain by Tian's double injection at VG, checked
       by a step.
     - loop bench (pm_deg, overshoot_pct)
   * - R11
     - A latch planted without its enable still starts within 1 us, so the start-up row would not
       catch it.
     - Low
     - The second circuit fault swaps R1 and R2 instead, caught by osc_typ.
     - faults check of signoff
   * - S1
     - With a 100 MHz tester clock and WINDOW 12,800 (target 2,048), the watchdog allows 160 ns
       after the window closes, while the closing edge needs 125 to 188 ns through the oscillator
       domain and 10 to 20 ns back, so good dies time out with count 0.
     - High
     - The watchdog waits WINDOW + 16 tester clocks + ceil(0.5 us x f_tclk) clocks, a parameter
       derived from the tester clock; the logic bench runs at the fastest tester clock with a
       slow oscillator.
     - logic bench (not built yet; listed as open)
   * - D1
     - A replica of PA in the master branch (VG) cannot fit at slow_cold: VFB 0.40 V plus Vsg(PA)
       of about 0.75 V is 1.15 V, above the 1.08 V supply, with the master and cascode still to fit.
     - High
     - The PA replica sits in the DAC master's branch instead, so the DAC master's cascode drain
       sits where ICH sits; the master branch of the V-to-I loop keeps master and cascode only.
     - dac bench at slow_cold (margin_mv); osc_corners
