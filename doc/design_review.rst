Design review
=============

The plan of lasrc was reviewed before any circuit was drawn, by reading and hand calculation
against the specification and the locked limits. Each row below is a failing case that the review
showed, the fix taken into the plan, the test or run that shows it closed, and its state. The states
name the signoff run of the CI run of 2026-12-25 (`signoff run signoff/lasrc.toml` on 8 cores, clean
clone of commit c2092f8) on the design whose timing loop is the drawn core's extraction; the states
of R7, R8, R9, R16, R17 and S1 name the CI run of commit a08b521, which added the model, the trim
logic and its flow and gave the same transistor figures. R12 to R17
come from the second review, held after the first circuit landed; R18 to R22 from the third,
on the regulated rail, whose states name the CI run of commit 9bea416 (the whole loop on VDDL)
and the other runs given in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - At fast_hot the released plate sits 0.15 V below the off grounding NMOS's gate and bulk, so
       its subthreshold leakage reaches 1 to 5% of ICH, which no model term holds.
     - High
     - VHR lowered to 0.10 V; NA/NB width from the product of Ron share and leakage share; leakage
       at most 0.5% of ICH and the Ron term at most 2% of T.
     - loopcell bench (leak_pct, ron_term_pct); drift row at fast_hot
     - Closed on the extracted core: leakage at most 0.27% of ICH and Ron term at most 1.50% of T (fast_hot); at the crossings at most 0.30% and 1.93%.
   * - R2
     - Units matched to 1.5% fail the 20-seed step row at the carries 7-8, 15-16 and 31-32.
     - High
     - Unit sigma(I)/I at most 0.75%, unit width at least 1 um, every unit its own instance.
     - dac_unit bench over 20 seeds; dac_*_mc rows
     - Closed on the schematic: unit sigma/mean 0.64% over 20 seeds; 20-seed DAC rows met (step 0.548%, DNL 0.12 LSB).
   * - R3
     - The DAC output sits at the Vsg of the common-gate steering switch (0.75 V at slow_cold),
       not at the plate, so a bench holding it at VHR shows headroom the DAC never has.
     - High
     - DAC bench drives its output through a replica of PA into 0 V; DAC stack saturated with
       0.1 V to spare at slow_cold.
     - dac bench at slow_cold (margin_mv)
     - Closed: least margin 114 mV at slow_cold, and at least 121.6 mV at the five crossings (doc/crossings.md), with PA and PB in a well of their own on ICH.
   * - R4
     - With code 64 as the typical point, the slow corner needs code 118 or more and cannot reach
       16 MHz if the typical point sits 3% low.
     - High
     - Typical trim code 57; the osc_typ row holds the typical corner within 2% at that code.
     - trim bench (code at each corner); osc_typ
     - Closed on the extracted core: trimmed errors within 0.10% at every corner (codes 12, 57 and 107); 16.01 MHz at code 57.
   * - R5
     - The NAND latch's outputs overlap by 30 to 40 ps, so both grounding switches short CT and
       lose about 16% of VHR at each flip.
     - Medium
     - NA/NB drivers break-before-make, PA/PB drivers make-before-break.
     - osc bench (gap_ps) at every corner; supply row
     - Closed on the extracted core: gap at least 184 ps (ff_cold_high crossing).
   * - R6
     - Switch charge and Ron move with supply by about 0.4% of T, against an unsigned budget of 1%.
     - Medium
     - Supply budget written with signs; a separate rail for the switch drivers as fallback.
     - supply row; loopcell bench (inj_mv)
     - Open: -1.02% at 1.08 V at slow_cold on the extracted core (the schematic gave -0.63%) after four recorded attempts; the latch and drivers give about half of it, and their regulated rail is not built (doc/failures.md).
   * - R7
     - The model's equation had no injection, leakage, measured Ron or driver delay, which are
       several percent of T at fast_hot.
     - Medium
     - Each half period is CT_eff(Vtrip - Vstart)/(ICH + Ileak) + td_cmp + td_drv, with start
       level, leakage and driver delay from the loopcell bench.
     - model_agreement row at every corner (model bench)
     - Closed: the model holds injection and Ron in its start levels and leakage and driver delay as their own terms, all from the loop cell deck at the corner; it lies 0.035 to 0.065% from the transistors at code 57 (model_agreement row, CI run of a08b521).
   * - R8
     - A full search repeated in trim, drift and supply costs about 54 whole-circuit transients a
       corner, far beyond the CI time.
     - Medium
     - Full search in the trim bench only; drift and supply predict the code from two periods and
       the DAC's unit count and try one neighbour; transients start from an operating point and
       last 0.5 us.
     - wall time of each configuration, printed by CI
     - Open again: .ci/run took 26 minutes 7 seconds on a clean clone of c2092f8, with settled runs of 0.5 us at a 0.5 ns step and the DC DAC table dropped from drift and supply (doc/failures.md); with the model, logic and flow benches and their faults it took 38 minutes 48 seconds on a clean clone of a08b521 (spec checks 1,746 s, bound by the cores; faults 479 s), 30 minutes 34 seconds on b4c463b once the model benches ran their decks side by side (spec checks 1,545 s, faults 175 s), 29 minutes 16 seconds on d786779 (spec checks 1,511 s, faults 148 s), and 35 minutes 59 seconds on 9f41a5f, a text-only change with the same results (spec checks 1,776 s, faults 213 s): the spec checks are bound by the cores and the wall time moves by a fifth from run to run. Listed as ci_time in signoff/pending.
   * - R9
     - The trim logic hangs without an oscillator, and a 16-bit count wraps on a long window.
     - High
     - Watchdog ending a measurement with count 0, done and error; saturating counter; WINDOW a
       parameter; the expected-count procedure refuses targets outside 1,500 to 40,000.
     - logic bench (cocotb: dead oscillator, a fast die that saturates the counter, a 100 MHz tester clock); tests of lasrc.count
     - Closed: rtl/lasrc_trim.sv has the watchdog, the saturating counter and WINDOW as a parameter; the logic bench passes every case (failures 0), and a wrapping counter fails the saturating-die case (tried once on a copy, outside CI). lasrc.count.expected_count refuses targets outside 1,500 to 40,000 (tests/test_count.py).
   * - R10
     - A loop break at VG leaves the op-amp output unloaded, so the phase margin reads high.
     - Medium
     - DAC biased from its own master, off VG; loop gain by Tian's double injection at VG, checked
       by a step.
     - loop bench (pm_deg, overshoot_pct)
     - Closed on the schematic: 56.7 to 69.7 degrees at the corners and at least 47.7 at the crossings.
   * - R11
     - A latch planted without its enable still starts within 1 us, so the start-up row would not
       catch it.
     - Low
     - The second circuit fault swaps R1 and R2 instead, caught by osc_typ.
     - faults check of signoff
     - Closed: the faults check catches it.
   * - S1
     - With a 100 MHz tester clock and WINDOW 12,800 (target 2,048), the watchdog allows 160 ns
       after the window closes, while the closing edge needs 125 to 188 ns through the oscillator
       domain and 10 to 20 ns back, so good dies time out with count 0.
     - High
     - The watchdog waits WINDOW + 16 tester clocks + ceil(0.5 us x f_tclk) clocks, a parameter
       derived from the tester clock; the logic bench runs at the fastest tester clock with a
       slow oscillator.
     - logic bench at a 100 MHz tester clock and WINDOW 12,800 with the slow_cold model and a slower die near 6 MHz
     - Closed: the watchdog waits WINDOW + 16 + ceil(0.5 us x TCLK_HZ) tester clocks (66 past the window at 100 MHz); both cases end without error, and a watchdog without the 0.5 us allowance fails them (tried once on a copy, outside CI).
   * - D1
     - A replica of PA in the master branch (VG) cannot fit at slow_cold: VFB 0.40 V plus Vsg(PA)
       of about 0.75 V is 1.15 V, above the 1.08 V supply, with the master and cascode still to fit.
     - High
     - The PA replica sits in the DAC master's branch instead, so the DAC master's cascode drain
       sits beside it; the master branch of the V-to-I loop keeps master and cascode only.
     - dac bench at slow_cold (margin_mv); osc_corners
     - Closed with R3. The replica runs in triode, so the master cascode drain sits near VBD (0.79 V at typ), not at ICH (0.50 V); both sides are cascoded.
   * - R12
     - The comparator offset (12.7 mV sigma) spreads the untrimmed frequency 6.6 to 8.4%, beyond the trim reach.
     - High
     - Offset sigma at most 1.4 mV; untrimmed sigma/mean at most 1.5%.
     - cmp_offset and osc_spread rows (20 seeds at typ)
     - Closed on the extracted core: comparator offset 1.16 mV sigma and untrimmed spread 1.26% over 20 seeds at typ (0.68% on the draw of the run before, whose devices were numbered otherwise), with a slope lead that keeps the delay within 0.8 ns (doc/failures.md).
   * - R13
     - The bias chain that copies Iref into ICH adds about 1.7% of ICH sigma.
     - High
     - Larger NMOS mirror devices at longer L; master and base as wide-fingered devices.
     - bias_chain_sigma row (dac bench, 20 seeds, DC)
     - Closed on the schematic: 0.74% of ICH.
   * - R14
     - The reach spare was taken from unit ratios, while the fixed delays compress the reach.
     - High
     - Spares from measured periods at codes 0 and 127 at the trim point, at least 5% each side.
     - trim_spare_low and trim_spare_high rows (trim bench)
     - Closed on the extracted core: 5.82% below at fast_hot and 5.77% above at slow_cold, with CT at 50.6 um.
   * - R15
     - The bottom-plate estimate (440 fF) is ten times the kit's figure.
     - High
     - Plate loads from the kit's figures, then from the drawn core's extraction; CT re-centred.
     - osc_typ and duty on the extracted netlist
     - Closed: the extracted core replaces the schematic in every bench; CT re-centred on it to 16.01 MHz at code 57, duty 50.97 to 51.59%.
   * - R16
     - The model's equation counts the comparator delay twice and Ron once.
     - High
     - Corrected start and trip levels in the period equation.
     - model_agreement row
     - Closed: model/lasrc_model.sv takes VHR as the trip level with the offset in the measured delays, the partner's peak with its delays, and the start as minus that peak less two Ron drops, shared with the plate's capacitance; tests/test_model.py checks the delay entering twice and the Ron term of 4 Ron CT; 0.035 to 0.065% from the transistors.
   * - R17
     - The model's comparator delay came from a fixed ramp and bias.
     - Medium
     - Delays, start levels, Ron and leakage from the loop cell run at the same corner.
     - model_agreement row at fast_hot
     - Closed: the model bench runs the loop cell deck at each corner with its real bias and plate ramp for delays, start levels, Ron and leakage, the comparator delays and the changeover step at codes 0, 57 and 127; 0.035% from the transistors at fast_hot.
   * - R18
     - VDDL is not settled when the hold releases: a slow regulator at the hold load rings for
       microseconds and the first edge misses 1 us.
     - High
     - The whole loop on VDDL, so the comparators load the regulator from the loop's enable on; a
       fast start; the hold released by the timer started at EN_L, which the VDDL-good detector
       raises.
     - ldo bench (pm_deg at the hold and the running load, good_us); startup row
     - Closed: lasrc_ldo meets ldo_stability (55.2 to 119.3 degrees at the hold and the running load), ldo_start (0.19 to 0.29 us), ldo_line and ldo_dip at the three corners, with the deck's load now the loop's measured one (25 uA running, 0.65 pC an edge; 72 pF of decoupling, a 350 um pass device); the whole loop runs on VDDL with EN_L as its enable, and the start run from rest gives the first edge 596 to 720 ns after EN (startup row). At the crossings (`make crossings`, doc/crossings.md) VDDL is good 0.51 us after EN at ff_wcs, on signoff/pending as ldo_crossings.
   * - R19
     - CLK_OUT has no defined state in standby, and at the next enable the level shifter can
       switch before any trip, which the first-edge figure would count.
     - High
     - lasrc_out cleared from the VDD side while EN is low; the first edge is a rising edge
       followed by a period within 10% of the settled one.
     - out bench (standby_clk_v, no_early_edge); osc bench's first edge with a measure test that
       holds a spurious early edge
     - Closed: the out bench holds CLK_OUT at 5.4 uV or less with EN low and sees no early edge while VDDL comes up, at the three corners; measure.first_clock_edge refuses a lone early edge and a clock at half or twice the settled frequency (tests/test_measure.py), and the osc bench takes the first edge with it on the top level, where lasrc_out drives CLK_OUT; the standby deck reads the standby current at 0.004 to 0.44 uA with CLK_OUT low.
   * - R20
     - Drivers on a lower rail are slower and more supply-sensitive, so the slow corner's trimmed
       code moves up and the spare above it falls below 5%.
     - High
     - VDDL about 1.0 V; drivers sized so that their delay at slow_cold on VDDL is at most 0.79 ns;
       VDDL within 2 mV over the supply; CT re-centred before the spares are judged.
     - trim_spare_high and trim_spare_low at every corner; ldo line_mv; supply row
     - Closed: drivers three times as wide and the comparators' output stage with them take the in-loop driver delay to 0.78 ns at slow_cold on 1.0 V (hand runs, doc/failures.md, "Drivers slower on the regulated rail"); CT 50.4 um and TYP_CODE 57 on the redrawn core: trim_spare_high 5.02% (slow_cold, code 109), trim_spare_low 5.78% (fast_hot, code 11); ldo line_mv 0.32 to 0.69 mV.
   * - R21
     - The supply budget does not close with only the drivers on the rail.
     - High
     - The whole loop on VDDL; the V-to-I copies cascoded or sized so that ICH moves at most 0.05%
       over 1.08 to 1.32 V; a hand run with lasrc_ldo before any redraw.
     - supply row; dac bench ich_supply_pct
     - Closed: supply row -0.024 to +0.053% at the three corners (worst +0.053% at fast_hot, 1.08 V) with the whole loop on VDDL; ich_supply 0.010 to 0.027%. The hand run with a first cut of lasrc_ldo (-0.076 and +0.148% at slow_cold) is in doc/failures.md.
   * - R22
     - Benches start the regulator at the wrong load: the operating point sets VDDL at the static
       load and it moves while the frequency is measured.
     - High
     - The comparators' static load on VDDL from the loop's enable on; since the latch and drivers at
       three times the plan's widths still leave about 25 uA between the static and the running
       load, the benches start the regulator at the running load; every whole-oscillator bench
       measures VDDL's movement over its window and fails the point beyond 1 mV.
     - osc bench vddl_settle_mv at every corner
     - Closed: the benches start the regulator at the loop's running load (lasrc/bench.py: a held run finds the running load at VDDL's own level, the measured run draws it from VDDL by a bench source until a quarter period before the first rise; tests in tests/test_bench.py and tests/test_measure.py); VDDL moved at most 0.36 mV over any measured window (vddl_settle rows: osc, trim, supply, drift and range at every corner). Without that start it moved 17 to 25 mV, and four attempts on the regulator alone did not bring it within 1 mV (doc/failures.md, "VDDL moving while the benches measure").
