Design review
=============

The plan was reviewed before design began, from the specification and the plan alone. Each finding below was worked
as a concrete case, and the plan was changed where the case failed. A second set of cases, also found by reading
the plan and the specification, was checked against the first cut with the shortest simulation that shows it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR-1
     - With y registered before phase 1 and the hold capacitor of y[n] both sampling and floating, each hold
       capacitor is overwritten before use, so the second capacitor changes nothing and the residue on the common
       plate is that of simple correlated double sampling.
     - blocks the function
     - Ch(y[n-1]) samples in phase 1 and Ch(y[n]) floats in phase 2. The clock generator keeps y[n-1] and gives
       each hold capacitor its own enable (h1, h2).
     - bench integ1_cds, row cds_gain (both hold capacitors against one, pattern 1, 0, 1 with a 6:4 pF pair)
   * - DR-2
     - A loop crossover of 1.6 MHz at ss_hot with 55 degrees of phase margin needs 0.99 to 1.21 us to settle to
       0.05 %, against 0.9 us.
     - misses a row
     - The first integrator is designed for a crossover of 2.5 MHz at ss_hot and 3.9 MHz at tt, with 65 degrees.
     - benches ota1_loop (ugf_mhz, pm_deg) and integ1_step at every corner, with 6 pF on both plates
   * - DR-3
     - With Cf1 = 20 pF, Vo1 reaches 0.555 V from its centre near ratios 0.406 and 0.594, and more at large
       sensor capacitance and the low MIM corner.
     - margin
     - Cf1 = 30 pF (a1 = 1/6).
     - modulator bench prints vo1_min and vo1_max from the first cycle after reset
   * - DR-4
     - With the common plate held on vcmi in phase 1, each precharge kicks the OTA input reference and it is still
       drifting at the end of phase 2.
     - misses a row
     - The common plate is held on vcmg, a separate decoupled tap, and vcmi feeds only the OTA inputs.
     - integ1_step runs with the bias block and the sensor precharged in the preceding phase 1
   * - DR-5
     - Reset shorts Cf1 and Cf2, so both outputs start at vcmi, below the centre of the swing, and the loop
       overshoots for the first cycles.
     - margin
     - During reset each OTA is in unity gain and the output plates of Cf1 and Cf2 are tied to vcmo.
     - modulator bench (Vo1 range from the first cycle after reset)
   * - DR-6
     - A constant-gm OTA designed for 72 dB at tt lands near 65 dB at ff_hot.
     - misses a row
     - Long channels, designed for 78 dB at tt.
     - ota1_loop at every corner (gain_db)
   * - DR-7
     - Three whole-circuit runs at four corners overrun the CI time on two cores.
     - margin
     - The modulator bench prints all whole-circuit figures of a corner from one run. A whole run is held to
       7 core-minutes.
     - design notes record the core-minutes of one whole run at tt

Second review
-------------

A second set of cases was found by reading the plan and the specification. Each was checked against the first cut
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - SR-1
     - Test mode replaces the sensor and its 10 pF of cable on the common plate by the test pair alone, so a
       constant offset d of the common plate in phase 2 costs d*(C1+C2+Cp) a cycle with the sensor and less in test
       mode, and the trim read in test mode leaves the difference.
     - misses a row
     - Confirmed: 0.15 % of residual at tt in the first cut. The offset came from the switch that puts Cf1 on node a, which is now smaller and has a dummy. The residual is within 0.015 % at every corner. The model takes the injected charge of each kind of step in sensor and in test mode apart, from tb/char/injection.sp.
     - bench integ1_charge prints the charge error with the test pair and with a 5:5 pF sensor and its cable, and
       row trim_residual holds their difference within 0.1 %
   * - SR-2
     - The model reads a new trim at every corner, which hides a drift of the offset with supply and temperature.
     - misses a row
     - The model reads its trim once at 1.8 V and 27 C for each process corner and applies it at the corner's own
       supply and temperature. Its bench characterises the blocks at both.
     - bench model (trim_pct, ratio_error_trim_pct)
   * - SR-3
     - Settling was measured only for the y = 1 step, and one residue applied to both capacitors cancels in the
       ratio.
     - misses a row
     - integ1_step runs with 6 pF on both plates and reports the slower of the y = 1 and y = 0 steps, with both
       signed steps. integ1_step now forces 1, 1, 0, 0 and reports each of the four kinds (DR-11), and the model
       takes the signed residue of each kind.
     - bench integ1_step; bench model
   * - SR-4
     - The 5:4.5 pF gain pair was never simulated and its orientation was not defined.
     - margin
     - The gain pair is C1 = 5 pF and C2 = 4.5 pF, so it reads 121.3 over 256 cycles. The tester procedure must
       use the same value, and it does.
     - bench testmode_gain, row count_gain_pair (121.3 +-3); doc/tester_procedure.md

Review of the first cut
-----------------------

The first cut was read as netlists and as waveforms of its whole runs, and the revised plan (drawn core, pattern
bench, run-time budgets, model inputs and trim) was reviewed once more. Each finding has a failing case.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RV-1
     - Whole runs made 12 to 28 wrong decisions in 256, some with 20 to 117 mV of input, while the comparator
       alone decided right. A comparator driven by ideal inputs of 19 mV with the clock generator showed the
       cause: ngspice took one step of about 0.4 ns across the strobe edge and the regeneration, longer than
       the latch time constant, and the step flipped the sign of the latch (24 wrong in 47 decisions).
     - misses a row
     - Each latch node of the comparator carries an 11 fF MIM capacitor, which sets the regeneration time
       constant near 0.1 ns, and every run integrates with gear. The whole runs check each registered decision
       against the sign of o2 - vcmo 2 ns before its strobe, beyond a margin of 10 mV, which is the kickback
       that the comparator puts on o2 (5 to 10 mV, median over the whole runs).
     - modulator, testmode and testmode_gain print decision_errors; rows decisions, decisions_test and
       decisions_gain_pair hold it at 0
   * - RV-2
     - CI cost 308 core-minutes and 40 minutes on 8 cores.
     - margin
     - Nearly all time points of a whole run sat in the 50 ns after each clock edge, with steps down to 0.5 ps
       forced by the tight charge tolerance. Gear with the default tolerance halves them. The extracted fingers
       are merged into one device each. The 20 mismatch samples of integ1_charge run the test pair alone, the
       trim residual has its own bench (integ1_trim) at the four corners, both read 6 pairs of cycles, and the
       gain pair is run at tt alone. See the cost table in the design notes.
     - design notes, cost table; runtime in signoff/pending while over
   * - RV-3
     - An alternating pattern cannot show an error that depends on the history of y.
     - margin
     - Bench integ1_pattern: periodic decisions of mean 0.4 and 0.6 on 6:4 and 4:6 pF sensors.
     - integ1_pattern at every corner, rows pattern_trim_040 and pattern_trim_060; make mc
   * - RV-4
     - bias_startup loaded the bias with regular-threshold PMOS diodes, not with its real next stages.
     - margin
     - The bench loads ib1 and ib2 with an ota_ab each and the reference taps with their plate loads.
     - bias_startup
   * - RV-5
     - The current drawn from vref was not reported, and only tt is a row for the supply current.
     - margin
     - The whole runs print iref_ua beside idd_ua; the README gives both at every corner.
     - modulator
   * - RV-6
     - Only integ1, integ2 and the top level carried estimated wire loads.
     - margin
     - Estimated wire loads on the internal nets of comparator, clockgen, bias and testcaps. The OTA is drawn as
       its own cell and simulated from its extraction in both integrators.
     - every bench; signoff/ota_ab.toml
   * - DR-8
     - With the loop broken only between the OTA output and o1 of a drawn core, node a has no DC path and the
       OTA rails.
     - blocks a row
     - integ1 has the OTA output and inverting input and the network's o1 and a as four pins, joined in pairs one
       level up. ota1_loop breaks the loop at those pins and closes it for DC from the OTA output to its
       inverting input, shifted by vcmo - vcmi.
     - ota1_loop on the extracted core at every corner, row o1_rest (o1 within 20 mV of vcmo)
   * - DR-9
     - sinc2 cannot drop valid after a change of test or tsel.
     - misses a row
     - test and tsel are inputs of sinc2, each synchronised by two flip-flops, and any change seen restarts two
       whole windows with valid low.
     - logic_bench: cases that change TEST and TSEL in the middle of a window; row logic_bench
   * - DR-10
     - The 256-cycle agreement cannot see a model error below about 0.8 % of full scale.
     - margin
     - The model's terms are physical and come from block benches. integ1_pattern is its check, not its input:
       the model runs the same decisions and prints each drift less the transistors'.
     - bench model_check, rows model_pattern_040, model_pattern_060 and model_test_pair (+-0.02 %FS)
   * - DR-11
     - integ1_step forced 1, 0, 1, 0, which never kicks vcmg.
     - margin
     - integ1_step forces 1, 1, 0, 0 and reports the slowest of the four kinds of step and each signed residue.
     - integ1_step at every corner

Review of the drawn core, the model and the decimator
-----------------------------------------------------

With every row of the specification met, the landed design was read as netlists, benches, layout scripts and
model, its tt whole run was read as waveforms, and runs that the project does not hold were made (a clean-clone
CI on a slower machine, whole runs at ratios 0.40 and 0.60 and at two crossings, a pattern of three ones in
seven on a 4:3 pF sensor with the test pair read at the tester's conditions, and the model's word noise). The
plan's section on the work beyond the specification was then read once against the design as built (PR-1 to
PR-5). The fixes of PR-1, PR-3, PR-4 and PR-5 belong to the drawing of the whole IP and to the modes, which come
after this work.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RV-7
     - The clean-clone CI took 418 core-minutes and 61 minutes on a slower machine, so a 2-core machine of that
       speed would need about 210 minutes against CI's 120. Command benches started up to six simulations at
       once, and the characterisation behind the model ran five times a corner.
     - blocks landing on a slow machine
     - Every deck runs one thread (decks without the setting ran two OpenMP threads, which cost integ1_trim 45 %
       more core time alone and far more on a full machine), transients use the klu solver, command benches run
       one simulation at a time, the injection deck runs once for each mode that a bench needs, the model's
       step deck runs at 20 ns steps, integ1_charge and integ1_trim start their clock at 27 us, and the model
       fault aims at the row trim_tester, held at tt alone. Looser tolerances and the trapezoidal rule, which
       would halve the whole runs, read comparator inputs of up to 166 mV the wrong way and were dropped.
     - cost table in the design notes; .ci/run prints its time; signoff/pending, runtime
   * - RV-8
     - No transistor row measured the ratio error with the trim that a tester reads at 1.8 V and 27 C. A held-out
       pattern gave -0.071 %FS at ss_hot, and about 4 fC a cycle leaks from the summing nodes at 125 C.
     - margin
     - Bench pattern_tester reads the equal test pair at the tester's conditions of the corner's process and
       three periodic patterns at the corner (0.40 on 6:4 pF, 0.60 on 4:6 pF, 0.50 on 4:4 pF with decisions
       1, 0, 0, 1). The leak was measured junction by junction and balanced by the p+ junctions of PMOS devices
       that never conduct, which cut the shift from 27 to 125 C by about three quarters (design notes, First
       integrator benches).
     - rows tester_trim_040, tester_trim_060 and tester_trim_050 (+-0.1 %FS) with stretch rows at +-0.02 %FS
   * - RV-9
     - The model and the transistors differ by about 0.02 %FS at both ends of the temperature range, on
       patterns and on the test pair.
     - margin
     - The pair capacitances come from the extraction, wiring included, the comparator term reads the decision
       of its own cycle (RV-15), and model_check runs a third pattern of its own. The attempts on the
       remaining difference are in the design notes (Model).
     - model_check at every corner, rows model_pattern_040, model_pattern_060, model_pattern_050 and
       model_test_pair
   * - RV-10
     - vcmo was 52 mV low when reset ended in the tt whole run.
     - margin
     - vcmo is buffered by a follower from a decoupled divider tap, because the second integrator's input
       capacitors draw a mean current from it in reset that no decoupling of the divider alone can hold.
     - bias_startup, row vcmo_reset (within 5 mV at 30.5 us) at every corner
   * - RV-11
     - If vref rises before vdd, the drive-plate pull-ups and the test pairs' transmission gates forward-bias
       into wells on vdd and back-power vdd.
     - margin
     - The pull-ups of the first integrator and the PMOS of the test pairs' gates sit in n-wells on vref, which
       no terminal of theirs exceeds.
     - bench vref_first (vref 100 us ahead of vdd) at tt and ff_hot
   * - RV-12
     - testcaps, the reference of the trim, was not drawn.
     - margin
     - layout/testcaps.py draws both pairs common-centroid in two dimensions as mirror halves with a ring of
       dummies, and the model takes the pair values from its extraction.
     - signoff/testcaps.toml: DRC, LVS, extraction, rows equal_pair and gain_pair (+-20 ppm) at every corner
   * - RV-13
     - No bench showed the stability of the vcmi buffer or the vcmg follower.
     - misses a check of the specification
     - bias has loop pins for each buffer (the output and the gate it feeds back to), joined one level up.
     - bench refs_loop, rows vcmi_pm and vcmg_pm (55 degrees or more) at every corner
   * - RV-14
     - An upset of the simulation that leaves a pattern figure inside its limit passed unseen.
     - margin
     - Each pattern's spread of period changes is a row, held at 500 uV, against 10 to 164 uV in normal runs
       and 0.6 mV and 227 mV in two upset runs at ss_cold (the second traced to the flip-flop of the clock
       generator, which now has wire loads).
     - rows spread_040, spread_060 and spread_050 at every corner (one pattern run a corner since RV-19)
   * - RV-15
     - The comparator characterisation read the decision of the next cycle's input, 0.5 mV off.
     - minor
     - The offset is read from the decision of its own strobe.
     - tb/char/comparator.sp
   * - RV-16
     - Resolution is not given.
     - margin
     - The model will print the rms of the decimated words for each decimation ratio and filter order, with a
       sinc3 mode beside the specified sinc2.
     - the modes work, after the whole IP is drawn
   * - PR-1
     - pd cannot restart the bias, whose start-up latch only a supply ramp arms.
     - blocks leaving power-down
     - pd will re-arm the latch.
     - wake-up from pd at steady vdd at every corner, with the modes
   * - PR-2
     - A budget of 100 core-minutes cannot hold with the new jobs.
     - misses the budget
     - The budget is 55 % of the core time of the last landing's CI on the same machine, and each new job is
       priced in the cost table first.
     - cost table; .ci/run time
   * - PR-3
     - A drawn integ2 has no pins to break its loop at.
     - blocks the integ2 row
     - integ2 will get four loop pins, as integ1 has.
     - ota2_loop on the integ2 extraction, with the whole IP drawn
   * - PR-4
     - sinc2 does not blank its words on pd.
     - corrupts words
     - pd will be a synchronised input of sinc2, with valid low while it is high and for two windows after.
     - logic bench case with pd, with the modes
   * - PR-5
     - A trim stored in counts at ratio 512 is wrong at other ratios.
     - misses ratio_error at other ratios
     - The trim will be stored as a share of full scale.
     - model bench at each ratio, with the modes

Review of the leakage balance, the reference buffers and the drawn test pairs
-----------------------------------------------------------------------------

The landing that balanced the hot leak, buffered vcmo and drew the test pairs was read as netlists, benches and
layout, with runs that the project does not hold (a clean-clone CI on all cores and on two, a 3-in-7 pattern on a
4:3 pF sensor at the tester's conditions, whole runs at 0.40 and 0.60, and runs with more cable). The column on
the right names what covers each finding now, or what is still open on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 40 12 40 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RV-17
     - The leakage balance returns the n+ junction loss of the switches on a and g through p+ sidewall current,
       and the kit gives every corner the same junction leakage, so no corner shows a skew between the two. Held
       out, a 2:1 skew of the balance devices' junctions moves the 3-in-7 pattern with the tester's trim from
       -0.041 to -0.074 %FS at ss_hot and from -0.005 to +0.069 %FS at ff_hot.
     - margin
     - The switches on a and g were drawn in isolated p-wells on vcmi and vcmg without the balance. It failed:
       when a drive plate falls, the floating summing nodes dip by 0.25 to 0.47 V for about 40 ns, which
       forward-biases the junctions in those wells (equal pair -1.23 % a cycle at ss_hot), and it was not kept.
       The balance stays. Its skew (balance junctions at 0.5 and 2 times) moves the ratio error with the
       tester's trim by up to 0.065 %FS, to +0.069 %FS at worst, inside the +-0.1 rows and beyond the 0.02
       aimed at. The model gained a leakage term from a block deck with every switch open.
     - skew runs and the well attempt in doc/design_notes.rst (First integrator benches); signoff/pending
       (leakage_skew); tb/char/leakage.sp in every characterisation
   * - RV-18
     - The crossings were not rerun after the vcmo follower, the leakage balance and the vref-side wells.
     - verification gap
     - make crossings gains refs_loop and bias_startup, and runs once every leaf is drawn.
     - make crossings; doc/crossings.rst
   * - RV-19
     - CI took 144.7 core-minutes and, confined to two cores, 71.3 minutes. Drawing the comparator and the clock
       generator moves every whole, pattern and model run onto their extractions, which no line of the cost table
       priced, and model_check and pattern_tester each ran integ1_pattern at every corner.
     - budget
     - One command bench, pattern_tester, runs the patterns once a corner and prints the tester-trim figures,
       the spreads and the model's check from that run. A tt whole run with the comparator and the clock
       generator extracted took 512 core-seconds against 371 with both as schematics (28 % more), and the cost
       table carries both. No saving in the benches makes up for it yet, so runtime stays pending.
     - cost table in doc/design_notes.rst; the time that .ci/run prints; signoff/pending (runtime)
   * - RV-20
     - The bias and references draw 62 uA against the plan's 50, and the supply current at ff_hot is 499.4 uA.
       Drawn wiring adds switching current.
     - margin
     - The supply current at every corner is entered in the cost table before and after the leaves were
       drawn, and in the README beside the tt row. Drawing the bias first raised it by 6 %, because its
       schematic did not give the drawn finger widths, which the kit's models are binned by. The schematic now
       gives them, and rs was lengthened to return the bias to its designed current.
     - modulator at every corner; cost table
   * - RV-21
     - With vref up and vdd ramping slowly, the drive pull-ups (well on vref) are half on while the pull-downs
       conduct. Held out, 103 uA at tt and 330 uA at ff_hot flow from vref near vdd = 0.75 V.
     - minor
     - The clock generator holds the pull-ups on and the pull-downs off while rst is high (102 to 71 uA at tt,
       363 to 248 uA at ff_hot). What is left flows through the test pairs' transmission gates, whose pmos are
       also half on, into their park devices. Turning the park devices off in reset left 0.20 uA, but the
       floating idle plates made the case twelve times slower to simulate and moved model_test_pair at ss_cold
       outside its row, so it was not kept. The idle plates are to be tied to their driven plates in reset.
     - vref_first (brown-out case), row vref_first_brownout (1 uA, tt and ff_hot; on signoff/pending)
   * - RV-22
     - The test pairs take as much area as the first integrator.
     - margin
     - Belongs to the top cell.
     - the top cell's floorplan
   * - RV-23
     - At ss the patterns and the test pair part by about 0.026 %FS already at 27 C, and the model misses it.
     - margin
     - The 5:5 pair as an external sensor reads within 0.002 % of the pair in test mode with no cable and with
       10 pF at ss and 27 C, so the sensor path and the cable do not carry the difference. Forcing the
       transistors' levels of g at the end of phase 1 and of vcmi at the end of each phase into the model
       takes its differences at ss_cold to within 0.0032 %, so the levels of vcmg and vcmi over the history of
       decisions carry it. In this tree model_pattern_040 is met at every corner (-0.0105 %FS at ss_cold) and
       the tester-trim stretch of +-0.02 %FS is met as well, with the leaves drawn or as schematics.
     - pattern_tester at every corner; runs in doc/design_notes.rst (Model)
