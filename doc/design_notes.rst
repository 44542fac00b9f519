Design notes
============

Each entry is a failure met while the design was built: what failed, why, what was changed, and the run that
showed it. Runs named "scratch" were plain ngspice decks outside the repository; the others are benches of
``signoff/moorc.toml`` run with ``signoff sim``, on the schematic in the first cut and with the drawn core's
extraction since.

OTA
---

* The regular pfet needs about 1.2 V of source-gate voltage at ss and -40 C, so with vcmi at 0.49 V and 1.62 V of
  supply the tail had no headroom. Every PMOS of the OTA is now the low-threshold kind. Scratch characterisation
  decks at ss_cold.
* The first sizing (input pair L = 1 um, output PMOS L = 0.5 um) gave 69.9 dB and a loop crossover of 2.96 MHz.
  The pair went to L = 2 um, the first-stage mirror to L = 3 um, the output PMOS to L = 1 um, with more tail current.
  Scratch loop-gain decks with ideal loads, all corners.
* The poly resistor is about 320 ohm/sq in the kit models, not 2 kohm/sq, so the first 2.7 kohm nulling resistor
  flattened the loop gain above crossover and left 4.2 dB of gain margin in the unity-feedback phase of the second
  integrator at ss_cold. It is now 1.35 kohm, with at least 13.6 dB of margin. Same decks.
* The output could only reach 1.26 V before losing 6 dB of gain at ss_hot, against vcmo + 0.5 V = 1.31 V. The output
  PMOS was widened to 240 um and the idle current lowered. Scratch swing deck at ss_hot.
* With the pair bodies on their sources, the gain at ff with vcmi = 0.45 V fell to 66.5 dB. The bodies are now on
  vdd. Scratch decks at ff, 125 C.
* The idle current was 146.5 uA at tt, close to the 150 uA budget. The tail and the class-AB bias were each cut by one
  mirror unit, to 118 uA. Scratch operating point at tt.

Bias and references
-------------------

* The regular pfet needs 1.28 V (tt) to 1.37 V (ss_cold) of gate voltage as a diode, so the PMOS mirror of the
  beta multiplier and both followers use the low-threshold kind. Scratch characterisation decks.
* The first core moved its current by 3.3 to 4.4 % between 1.62 and 1.98 V. A low-threshold cascode on the
  degenerated side and L = 8 um PMOS cut that to 0.9 to 1.5 %. Scratch supply sweeps at every corner.
* The first vcmg follower (20 uA, W = 40 um, L = 4 um pair in strong inversion) left 23 to 43 mV of a 7 pC kick at
  the end of phase 1. A 30 uA tail with a W = 200 um, L = 1 um pair leaves 5 to 17 mV. Scratch kick decks, every corner.
* The first vcmg follower was 21 mV off vcmi at ff_hot because its NMOS load sat 0.26 V above vcmg. A wide
  low-threshold load brings the offset within 3 mV. Same decks.
* Trapezoidal ringing on the supply ramp put a 1.4 % zig-zag on the measured bias current, enough to move the
  crossing of the 95 % level. The start-up bench integrates with gear. Bench bias_startup at tt.
* vcmo first took 49 to 58 us to settle because the load upset the ratio of its two decoupling capacitors. The top
  capacitor is now larger. Bench bias_startup, every corner.
* vcmi came from a poly divider (83 kohm Thevenin) and 20 pF alone. Each phase edge kicks it through the gate
  capacitance of the OTA input pairs and of the vcmg follower, and the kick was still decaying at the end of phase 2
  (1.1 mV of drift in vcmi, 2 mV in o1), so the first integrator took 0.92 us to settle at tt. vcmi is now buffered
  by a 10 uA follower with 20 pF, which recovers in about 0.1 us. Bench integ1_step at tt: 0.92 us before, 0.23 us
  after. The follower's two tail units of 5 uA take the bias block past the plan's 50 uA for the bias and
  references (42 uA before, by the operating point at tt).

* With bias_startup loading vcmo as the whole runs do in reset (the second integrator's network with its OTA,
  phases from 11 us, Cf1 through its reset switch), vcmo was 40 to 47 mV below its final value when reset ended
  at 30.5 us, and the tt whole run showed 52 mV. In reset o1 sits at vcmi, so the 1.5 pF of input capacitors of
  the second integrator carry charge from vcmo to o1 in every cycle, a mean load of about 0.25 uA behind the
  divider's 202 kohm, which no ratio of decoupling removes. A top capacitor 12 pF larger still left -24 mV at tt
  and -20 mV at ss_cold. vcmo now comes from a 10 uA follower with an nmos pair from a decoupled divider tap,
  and sits 1.7 to 2.7 mV low when reset ends at every corner (row vcmo_reset). The follower's tail loads vn, so
  the bias takes 6.9 to 10.6 us to start against 4.8 to 10.1 us. Bench bias_startup, every corner, and a scratch
  reset deck of the whole modulator at tt (0.8992 V at 30.5 us, 0.9010 V at 80 us, against 0.8485 V before).
* The vcmi buffer, the vcmg follower and the new vcmo follower have 88 to 91 degrees of phase margin in both
  phases at every corner on their real loads, as single-pole loops. The bias has loop pins for each (the output
  and the gate it feeds back to), joined in moorc_frontend. Bench refs_loop, every corner.
* With the drive pull-ups and the test pairs' transmission gates in wells on vdd, a vref that rises 100 us before
  vdd pushed 2.7 mA (tt) to 4.0 mA (ff_hot) into a 10 ohm vdd source, which rose to 27 to 40 mV. The test pairs'
  gates carried 3 % of it. With both wells on vref, 6 to 13 nA of leakage is left. The bias and vcmo were right
  after vdd rose in either case. Bench vref_first at tt and ff_hot.

* With vref up and vdd rising slowly from 0 to 1.62 V over 1 ms, the clock stopped and reset high, 102 uA
  (tt) and 363 uA (ff_hot) flowed from vref near vdd = 0.73 V. With the clock stopped low, phase 2 is on, so both
  pull-downs conduct, while the pull-up pmos, whose well is on vref, has 0.4 to 0.5 V of gate drive from a gate
  that cannot rise above vdd. The clock generator now turns the pull-downs off and the pull-ups on while rst is
  high, so the plates sit at vref in reset: 71 uA at tt and 248 uA at ff_hot remain. Those flow from the driven
  plates through the test pairs' transmission gates, whose pmos are half on for the same reason, into the park
  devices that hold the idle test plates at vss. With the park devices also off (scratch copy of the extracted
  test pairs) 0.15 uA is left at both corners, and with only the pull-downs gated and the pull-ups left as they
  were it was 28 uA and 126 uA. Brown-out case of bench vref_first at tt, and scratch copies of its composed
  deck at tt and ff_hot.
* The park devices were then driven by a NOR of their pair's select and rst, so that they were off in reset.
  The brown-out case left 0.20 uA (tt) and 0.26 uA (ff_hot), against 70.7 uA at tt, but the change was not kept,
  for two reasons. The idle plates float in reset, and the brown-out case took 567 s at tt against 48 s, with
  622,103 Newton iterations for 31,999 time points against 34,946 for 16,964, while a shunt of 1e10 or 1e12 ohm
  on every node (``option rshunt``) did not shorten it (both still running after 400 s). vref_first then cost
  23.4 minutes in the clean-clone CI of commit 8801d0b against about 5. When reset ends, the park devices pull
  the floating plates to vss through the pairs onto c0 and c1, whose rest switches draw that charge from vcmg:
  vcmg fell 109 mV at tt after a vref-first start (25 mV with the park devices as drawn) and was back within
  5 mV 8.6 us later. With the change model_test_pair at ss_cold moved from -0.0197 to -0.0282 %FS, outside
  its row (the transistors' test pair by +0.0050 % and the model's by -0.0036 %). The release of the floating
  plates as each bench's reset ends is the likely cause and was not isolated further. Tying the idle plates to their driven plates in reset, through
  their transmission gates held on, would give them a defined level at no cost from vref, and is the next
  attempt. Brown-out case of bench vref_first at tt and ff_hot with the changed test pairs, scratch copies of
  the brown-out case alone at tt with and without the change (ngspice's rusage), the vref_first deck run to
  140 us, and pattern_tester at ss_cold in the CI of commit 8801d0b and in a scratch tree of commit 44782b2.

* Before the bias was drawn, its 250 pF on vcmg (80 MIM units of 39.36 um, about 0.13 mm2 with their spacing,
  half of the drawn bias) was weighed against less decoupling and a faster follower. Three scratch copies of the
  bias schematic ran integ1_step and refs_loop at tt and ff_hot (``signoff sim`` in scratch trees, the other
  cells extracted); the kick left at the end of phase 1 is the largest change of vcmg over a phase 1 with a
  repeated decision:

  ========================================  ===========  ==========  ==========  ==========  ===============
  vcmg decoupling and follower               kick left    kick left   settling    vcmg_pm     model's kick fit
                                             tt (mV)      ff_hot      tt (us)     tt (deg)
  ========================================  ===========  ==========  ==========  ==========  ===============
  250 pF, 30 uA, pair W = 200 um (drawn)     11.7         9.2         0.487       89.9        fits
  100 pF, 30 uA, pair W = 200 um             10.2         5.9         0.485       86.9        fails
  100 pF, 60 uA, pair W = 400 um             2.1          0.6         0.471       85.8        fails
  ========================================  ===========  ==========  ==========  ==========  ===============

  Every case keeps vcmg well within the plan's 50 mV of vcmi. The faster follower would save 48 units (about
  0.08 mm2) for 30 uA more supply current, with the bias already 12 uA over the plan's 50 uA. Both smaller cases
  leave the model's fit of the kick without a level to fit, because the level before each kick hardly moves
  (fit_kick reads -0.33 and -48 for the share left, which must lie in 0 to 1), so the model could not be
  characterised with them. The bias keeps 250 pF. The decoupling lies over the bias's own devices, on a met3
  sheet on vss that shields them, so the devices add no area of their own. A model whose kick terms go to zero
  when the kick has gone would let the follower take the faster form. Bench figures from the scratch trees
  above, and ``moorc.model.fit_kick`` on their printed levels.
* The drawn bias (layout/bias.py) is 262,700 um2 (bias.area_um2 of ``signoff run signoff/bias.toml``), of which
  the MIM arrays take nearly all: 80 units on vcmg, 10 each on vcmi and vcmiref, 40 on vcmo and 4 on vcmoref,
  each 40 um or less a side. The schematic holds the same units, and LVS matches them (signoff/bias.toml).
* With the bias drawn, ib1 read 5.52 uA at tt against 5.20 uA on its schematic, and the whole runs drew 330.4 uA
  at tt and 511.5 uA at ff_hot against 312.6 uA and 499.4 uA. The layout draws m1 and the sinks as 5 um fingers
  and the degenerated half as 10 um fingers, while the schematic gave m1 one finger of 10 um. The kit bins its
  models by finger width, so the ratio of the beta multiplier moved. With the drawn finger counts in the
  schematic it reads 5.52 uA, as the extraction does. Every device of the bias schematic now carries the number
  of fingers that is drawn, and rs is 80.3 um long instead of 77 um, which gives 5.23 uA on the schematic and on
  the extraction alike. Bench bias_startup at tt (schematic in a scratch tree, and the extraction), and bench
  modulator at every corner before the change.

Clock generator
---------------

* In the first clock generator, clock skew let the slave keeper of the y[n-1] flip-flop flip its master, and y[n-1]
  kept a 1 (two errors in eight cycles). The keepers are now weak (L = 1 um). Bench clockgen_timing at tt.
* The strobe first rose only 0.26 ns after phase 2 fell. The strobe NOR has a long pull-up, now 2.9 ns at tt.
  Same bench.
* The first gaps between the phases were 14.7 ns and 16.1 ns at tt; the delay chains were lengthened. Same bench.
* With 2 ns steps ngspice placed edges up to 0.5 ns off, so the timing bench runs with trtol = 1, which agrees with a
  0.1 ns-step run within 0.06 ns. Same bench.
* The strobe-to-register delay fell to 7.65 ns at ff, -40 C, 1.98 V, against the 8 ns that the comparator is given.
  The register clock chain was lengthened and the phase-1 release shortened (8.49 ns there). Bench clockgen_timing
  with a scratch header for that crossing.
* With the register equations as first written, a reset asserted during operation left y = q for one cycle while
  rs was already high. y and y[n-1] are now also cleared by rst directly. Scratch mid-run reset deck at tt.

Comparator
----------

* The first StrongARM drove its SR latch directly. The NAND inputs load the two latch outputs differently
  depending on the stored state, so the comparator resolved a 1 mV input towards its previous decision
  (hysteresis). Inverters now buffer both outputs, so the loads are equal in either state. Scratch deck of the
  comparator alone at tt, inputs of +1 mV and then -1 mV.

Integrators and the modulator
-----------------------------

* The first whole-modulator run at tt counted 114, but Vo1 reached 0.27 V and 1.62 V and the stream held long
  runs of equal bits, as an ideal loop with one extra cycle of delay does. The comparator was resolving inputs of
  up to 0.3 V the wrong way. Its latch nodes hold a few fF, far below ngspice's default charge tolerance, so the
  time step (0.4 ns) ran past the regeneration and the integration flipped its sign. All benches now run with
  chgtol = 1e-18. With 1e-16 a 250 us test-mode run still had 10 gross errors in 109 decisions and Vo1 from 0.43 to
  1.45 V; with 1e-18 it had none, and Vo1 stayed between 0.63 and 1.05 V, as in the ideal loop. Bench modulator at
  tt, and scratch copies of the test-mode deck.
* The first integrator took 0.92 us to settle at tt, because vcmi drifted through phase 2 (see the bias notes).
  Bench integ1_step at tt.
* The first integrator rang at about 2.8 MHz after each step at ss_cold and needed 0.90 us, although its
  small-signal phase margin was 76 degrees. The gate in series with Cf1 (open only in reset) was built of regular
  devices, which are several kilohms around mid-rail at 1.62 V and -40 C. The slewing charge of Cf1 through it
  limited the current. The series gate, the vref drive gates, the vcmo reset gate and the switches of the second
  integrator and of the test pairs are now low-threshold devices. Bench integ1_step at ss_cold: 0.90 us before,
  0.38 us after. A scratch deck of the regular gate (W = 10/20 um) at 0.9 V gave 73 kohm at ss_cold.
* The first integrator lost a constant charge every cycle because the common plate sat about 1.9 mV higher in
  phase 2 than in phase 1. The channel charge of the switch that puts Cf1 on node a in phase 1 stayed on the
  floating a-island and its hold capacitor. That switch is now 2 um wide with a half-size dummy driven from a local
  inverter. Bench integ1_charge: charge error 0.21 % with the test pair and 0.35 % with the sensor at tt before
  (0.33 % and 0.53 % at ff_hot), and within 0.03 % at every corner after. trim_residual went from 0.10 to 0.20 %
  to within 0.015 %.
* The first form of integ1_cds compared the level of the common plate with two hold capacitors and with one. Both
  read about 2 mV, the injection offset above, while the finite-gain residues of simple and improved correlated double sampling
  (High-Accuracy Circuits for On-Chip Capacitor Ratio Testing and Sensor Readout, Section 5.1) are 24 uV and 8 uV with 80 dB of OTA gain, below what the transient resolves. The bench now reads the change
  of o1 since each floating capacitor sampled, with the sampling instant taken from that capacitor's own enable,
  and divides the two. Bench integ1_cds at every corner: 2.96 to 3.06, against 3 in theory.
* The loop-gain benches first read the phase at 1 Hz, where the 1e12 H inductor that sets the operating point still
  closes a second loop, so the phase started near -180 degrees. They now sweep from 10 Hz with 1e15 H. Bench
  ota1_loop at tt.

Layout
------

* OTA: the first extraction found 61 nets against 12, because the met1 strips of the bias row stopped 0.06 um
  short of the source bus. The bus now overlaps them. ``signoff extract signoff/ota_ab.toml ota_ab``.
* OTA: the first DRC run found 692 gate contacts 0.215 um from p diffusion (0.235 um needed), contacts in the tap
  ring corners without 0.12 um of tap around them, mcons on the resistor heads with no met1 enclosure, a via2
  column that started below its met2 strap, and a tap strip without met1 over its mcons. Each was moved or
  covered. ``signoff run signoff/ota_ab.toml --only drc``.
* Core: vcmg was shorted to vss through the guard ring's met1 under the hold switch, and the local inverter's
  supply columns stopped short of the rings. ``signoff extract signoff/integ1.toml integ1``.
* Core: DRC found npc spaced 0.25 um between the low-threshold and regular drive rows, a via beside the o1
  turn-in, the rs and rsb pins 0.1 um apart and two overlapping via2 on the rsb line. The rows were spread, the
  via moved, the pins narrowed and a row moved up 1 um. ``signoff run signoff/integ1.toml --only drc``.
* Core: the h1 and h2 rows of the channel, 0.4 um apart, coupled 10.7 fF. With p1e between them at 0.9 um
  spacing they couple 5.5 fF. ``signoff extract signoff/integ1.toml integ1``.
* Magic counts metal 4 over a capm as wiring capacitance between the plates, about 0.29 fF/um2 on top of the
  device model: 94.5 fF on the OTA's Miller capacitor (4 %, about 1 degree of ota2_pm) and 130 fF on Cf1 (0.4 %).
  The capm shields that area, so the extraction errs towards larger capacitors. It was left as extracted.

* Test pairs: without a met3 shield on vss under the run of c1 along the equal pair, the gain pair read
  +10.5 ppm against +2.4 ppm at tt. The shield stays. ``signoff run signoff/testcaps.toml`` and a scratch copy
  of the script.
* Test pairs: the first DRC run found bare via1 and via2 cuts on 0.3 um lines, npc spacing between the decode
  straps at 1.8 um pitch and met3 spacing on the c0 via stacks. The cuts got the core script's via pads, the
  gates a 1.9 um pitch and the stacks a met3 bar. The first LVS found tsel shorted to tselb by a via1 on the
  tsel pin. ``signoff run signoff/testcaps.toml``.
* Test pairs: the first ratio bench quantised its charges, because meas keeps seven digits and about 261 pA of
  leakage into g at the hot corners held its 1 pF meter near -261 V (the equal pair read exactly 0 at ss_hot).
  The bench meters on 1 nF and reads the levels from a 1 ns grid. A 1 fF capacitor from d1 to g then moved the
  equal pair by -49 ppm, as expected. Bench testcaps_ratio at tt and ss_hot.
* Clock generator: the canvas cuts every shape at the outline, so a tap drawn on the outline keeps no implant
  beyond that edge, against the kit's 0.125 um (n/psdm.5a and 5b). The sign-off's DRC passes an implant edge that
  lies on its tap's edge. The bottom row stands 0.125 um above the outline, and the implant check finds nothing
  in any drawn cell. ``python3 -m moorc.implants build/layout/*.gds``.

First integrator benches
------------------------

* A three-sample Aitken limit read the steady drift that rides on the settling tail at the hot corners as a slow
  tail, about -2000 ppm of residue at ff_hot. integ1_step now fits four samples 150 ns apart with a geometric
  tail plus a constant drift, and reads a tail ratio above 0.8 as drift. Bench integ1_step at ff_hot.
* At ss_hot and ff_hot o1 drifts by 180 to 340 uV/us through phase 2. The common nodes c0 and c1 of the test
  pairs that are not selected float near 0 V, and the switches XMcom0 and XMcom1, with their gates at 0 V, leak
  from the common plate into them. Starting c0, c1 and the open sc pin at 0.3 of vdd moved the 0.4 pattern
  figure at ss_hot from +0.032 % to -0.006 % (scratch, on the extraction before the finger merge). No row fails,
  and the leak stays in the design for now: the figures of integ1_step and integ1_pattern at the hot corners
  carry it. Holding the common node of a pair that is not selected at the common-plate level would remove it.
* With the real reset load (Cf1 on vcmo), vcmo needs about 55 us to come within 5 mV at every corner, and at tt
  it is 25 mV low when reset ends at 30.5 us. No row covers it, and the counts are met. A top decoupling
  capacitor about 12 pF larger than the bottom one brought it to 13 us at tt in a scratch run. Bench
  bias_startup, which now prints the settling time of each reference.
* With gear and the default charge tolerance, one integ1_pattern run in 21 lost 4.2 mV of o1 in a single
  cycle (mismatch sample 16, before the finger merge: pattern_060_trim +0.139 %). The same sample with
  chgtol = 1e-18 gave +0.0089 %, at 3.4 times the run time. After the merge, sample 10 of make mc showed the same
  kind of upset (-0.043 %, inside the row). integ1_pattern prints the spread of its five period changes
  (pattern_040_spread_uv, pattern_060_spread_uv): about 0.1 to 0.4 mV normally and several mV after an upset.
  CI runs the pattern bench at the four corners, without mismatch.

* From 27 to 125 C the equal pair's drift rose by 0.031 % and the 0.40 pattern's by 0.043 % at ss, about 4 fC a
  cycle. The n+ junctions of the switches on the summing nodes lose it: 0.38 nA from a as extracted, 0.24 nA from
  sc, 57 pA from the left plate of Cf1 and 45 pA from each hold-capacitor plate, with under 0.01 pA through the
  off channels. A current pulled from a costs 3 to 4 times its own charge, and one from an idle top plate 5 to 6
  times, because the floating hold capacitor moves sc with the sensor and cable on it. PMOS devices that never
  conduct, in an n-well on vdd, now return as much from their p+ sidewalls (XMbalancea, XMbalancek, XMbalanceg,
  XMbalancesc1 and XMbalancesc2), since the kit gives that sidewall nearly the activation of the n+ junction. The
  shift fell to 0.011 % (pair) and 0.013 % (0.40) at ss and to 0.016 % and 0.003 % at ff, against 0.007 % at ss
  with no junction leakage at all. The balance on the a side alone (first attempt) left 0.014 % and 0.016 % at
  ss. The core grew from 180 to 188.6 um in width. Scratch copies of the composed integ1_pattern decks at tt,
  ss_hot, ff_hot and at 1.8 V and 27 C of ss and ff, and ``signoff sim`` of integ1_pattern at tt and ss_hot.
* The balance does not bring the error with the tester's trim within 0.02 % at ss. There the 0.40 and 0.60
  patterns already read 0.025 % and 0.023 % above the equal pair at 1.8 V and 27 C, which is no leakage, and at
  ss_hot they read 0.038 % above it (0.032 % with no junction leakage). Same runs.
* Magic gives a transistor whose drain and source are one net the whole net's diffusion on one terminal. The
  injection dummy on a therefore carries 222 pA at 125 C that the layout does not have, and XMbalancea carries
  its p+ twice, so the extraction reads a 51 pA short of balance where the layout is within 1 pA. It is left as
  extracted. Same runs.
* To remove the mechanism behind the balance (RV-17), the nmos switches on a, sc, left and the hold plates were
  drawn in isolated p-wells inside deep n-well on vdd, the a switches' well tapped to vcmi and the sc switches'
  to vcmg, and the five balance devices were removed. Magic extracts the wells as the bodies of the switches and
  adds 17 fF from each well to vdd, with no well diode. The cell passed DRC and LVS alone, and at 125 C the
  operating point with every switch open drew nothing from a and sc (under 1 fA, against 57 pA and 21 pA net of
  the balance at ss_hot and 86 pA and 5 pA at ff_hot). The summing nodes do not stay at their levels, though.
  When a drive plate falls in phase 2, g, a, left and the hold plates drop together by 0.44 to 0.47 V in test
  mode (0.25 V on the 6:4 pF sensor with its cable) for about 40 ns before the OTA takes the charge, which
  forward-biases every n+ junction in the wells. The equal pair then read -1.23 % a cycle at ss_hot and -0.70 %
  at ff_hot in test mode (+0.012 % and -0.005 % with the bodies on vss), and the tester-trim figures rose to
  +0.027 to +0.063 %FS. With the bodies on vss the same dip (0.48 V) ends 9 mV above vss at g and 27 mV at
  a, so the junctions stay reverse-biased. A well lowers the leakage only while it sits within a
  few tens of millivolts of its node (about 9 pA per mV of offset from a and 6 pA per mV from sc at ss_hot),
  because the reverse current saturates above about 0.1 V. No fixed well level therefore gives both the
  headroom for the dip and a lower leakage, and the redraw was not kept. Bench pattern_tester at ss_hot and
  ff_hot, scratch copies of the composed integ1_charge deck at ss_hot on both trees and of integ1_pattern on the
  redraw, with the summing nodes saved, and scratch operating points of both extracted cores at ss_hot and ff_hot.
* With the balance kept, its skew was run as the review asked: the four extracted balance devices (XMbalancesc1 and
  XMbalancesc2 merge into one) had their junction areas and perimeters scaled by 0.5 and 2 in scratch copies of
  the composed netlists of pattern_tester at ss_hot and ff_hot, and the transistor half of the bench was rerun
  (the test pair at the tester's conditions and integ1_pattern at the corner). The ratio error with the tester's
  trim (0.40, 0.60 and 0.50 patterns, %FS):

  ========  ============================  ============================  ============================
  corner    as extracted                  balance junctions x 0.5       balance junctions x 2
  ========  ============================  ============================  ============================
  ss_hot    -0.0031, +0.0030, +0.0000     -0.0261, -0.0190, -0.0262     +0.0465, +0.0511, +0.0561
  ff_hot    -0.0035, -0.0005, +0.0036     -0.0306, -0.0269, -0.0273     +0.0530, +0.0543, +0.0686
  ========  ============================  ============================  ============================

  A 2:1 skew stays inside the +-0.1 %FS rows but moves the figure by up to 0.065 %FS, three times the 0.02 aimed
  at, and the isolated wells that would have removed the mechanism failed (entry above). The worst, +0.069 %FS at
  ff_hot, is given beside the main figure in the README. Sign-off run of commit 35c016b (as extracted) and the
  scratch copies of its pattern_tester netlists.
* At ss_cold the y[n] flip-flop of the clock generator dropped its 1 at the falling edge of its clock while its
  input stayed high, so that cycle drove neither plate. integ1_pattern read +13 % at 0.60 and the test-mode whole
  run counted 124. It came and went with the time step (clean at 18 and 21 ns steps, and on a rerun), the
  same kind of numerical flip as the comparator's latch, on flip-flop nodes that carried device capacitance alone.
  Each internal node of the flip-flop now carries an estimated 2 fF of wiring, and the same integ1_pattern deck
  is clean. Bench integ1_pattern and testmode at ss_cold, and clockgen_timing at ss_cold and ff_hot.

Decisions of the whole runs
---------------------------

* The whole runs of the first cut made wrong decisions of up to 117 mV while the comparator alone decided right.
  A scratch deck of the comparator with the clock generator and ideal inputs of +-19 mV made 24 wrong decisions
  in 47 at tt. Its waveforms showed the cause: ngspice took one step of about 0.4 ns across the strobe edge, and
  in it the tail, both integration nodes and the latch moved by more than a volt. A step longer than the latch
  time constant flips the sign of the regeneration in any implicit method, and the step control did not refuse
  it. A charge tolerance of 1e-20 left 3 wrong decisions, gear 1, reltol = 1e-4 1 at 5.4 times the time points,
  and 10 fF of ideal load on the latch nodes 1. Each latch node now carries an 11 fF MIM capacitor, which puts
  the regeneration time constant near 0.1 ns, and every bench integrates with gear. The same deck at +-2 mV
  then decided every input right at tt, ss_cold and ff_hot (bench comparator_decide in tb/crossings.toml).
* With those capacitors the whole runs still read positive inputs of up to 8.6 mV as 0. The comparator's kickback
  pulls o2 down by 5 to 10 mV in the first nanosecond after the strobe (median over the whole runs at tt, ss_hot
  and ff_hot), while vcmo, on its large decoupling, moves by less than 0.1 mV. decision_errors therefore judges
  only inputs beyond 10 mV. Benches modulator at tt, ss_hot and ff_hot.
* A truncation tolerance of trtol = 14 in the whole runs cut the time points by a third, but at ss_cold it gave
  11 wrong decisions, up to 364 mV, and a Vo1 range of 0.29 to 1.47 V; trtol = 14 without device bypass did the
  same (up to 258 mV). Twice that tolerance flipped 30 mV decisions at tt. The whole runs keep the default
  tolerance and use device bypass alone, which gave no wrong decision beyond 1.2 mV at ss_cold. Bench modulator
  at every corner and scratch copies of the ss_cold deck.
* After the clock generator got its wire loads, integ1_charge read 2.49 % at tt. The forced decision changed at
  the falling clock edge, just as yclk fell, and while yclkb led yclk both pass gates of the y register were open,
  so one decision raced through and the alternating pattern lost a cycle. The comparator changes q only after its
  strobe, so the real loop never does this. The forced decisions of integ1_charge, integ1_trim, integ1_cds and
  integ1_step now change 6 ns after the clock rises, and integ1_charge reads -0.023 % at tt. Bench integ1_charge
  at tt and a scratch copy that saved the phases.

Model
-----

* Cf1 was first taken from the mean of the four steps of integ1_step. In the model the 6:6 pF steps then came out
  2.8 % larger than on the transistors (0.2489 V against 0.2419 V for the kind 01 at tt), because a repeated
  decision kicks vcmg and the plate of Cf1 moves from a to g by that kick, which the mean of the steps takes for
  gain. Cf1, the hold capacitors, the test pairs and the second integrator's capacitors are now read from the
  netlist with the kit's capacitance per area at the corner, and the steps agree within 1.3 mV. Scratch model run
  of the decisions of integ1_step against its transistor log at tt.
* The phase equations were first solved for the levels themselves, which with the ideal gain of 1e12 lost about
  50 uV of o1 a cycle to rounding. They are now solved for o1's deviation from vcmo. Scratch model runs at tt.
* With the sensor-mode injection taken at vref = 0, the model predicted -0.0286 % of drift at ratio 0.40 against
  -0.0056 % on the transistors (model_check at tt, -0.023 % against the project's row of +-0.02 %), while the test
  pair agreed within 0.001 %. A scratch deck with the sensor taken out and the drive plates at vref gave -55 uV of
  o1 a cycle against -66 uV at vref = 0, with another split between the four kinds. The characterisation now runs
  the sensor-mode copy that way, and model_check at tt gives -0.016 % at 0.40 and -0.006 % at 0.60. A first try of
  that scratch deck kept vref at 1.2 V from the start while vdd ramped, which forward-biased the drive switches
  and left a drift of 1.6 mV a period that decayed over tens of microseconds.
* At ss_hot the whole sign-off of commit c64d2e8 left the model's pattern checks outside 0.02 %FS: -0.036 % at
  0.40, -0.024 % at 0.60 and +0.020 % for the test pair, with the transistors at +0.051 %, +0.048 % and +0.008 %.
  The transistor figures there carry the leak of the test pairs' idle common nodes into the common plate (see
  First integrator benches), which the model cannot know, because those nodes float to a level set by the history
  of the bench. The idle common node is now held at vcmg by a small switch in testcaps. The whole sign-off of
  commit 3f2efaf then met the 0.60 check at every corner, but the 0.40 check read -0.040 % at tt and -0.059 % at
  ss_hot, and its five period changes spread over 1.5 to 5.5 mV against 0.1 to 0.16 mV at 0.60.
* The spread came from the bench. The 0.40 section of integ1_pattern starts three cycles after test mode ends,
  and o1 at the end of the fourth cycle was still 2.4 mV off at tt, because the change of mode now also moves the
  idle pair's common node onto vcmg. It had been off by 0.3 to 0.4 mV before the change, which the earlier 0.40
  figures carry as well. The 0.40 section now runs five cycles longer before it is read. model_check then gave
  -0.007 % at tt and -0.012 % at ss_hot for the 0.40 check, with a spread of 10 and 28 uV. The test pair at
  ss_hot stays at +0.0205 %. Bench model_check at tt and ss_hot.
* At the end of a forced decision script the model ran one cycle more, because ``$finish`` in Verilator ends the
  time step but not the block that calls it. The model now finishes without running that cycle. Scratch run of
  the pattern script.
* vcmo rises from 0.850 V to 0.886 V over the first 15 cycles of the whole run at tt, while the model takes its
  level from the characterisation at 50 us. The model counts 115 against 116 on the transistors at tt; the first
  ten decisions agree. Bench modulator at tt and a scratch model run with the same terms.
* Icarus 13 returned 1 from ``$isunknown({dout, valid})`` for known values once the model was compiled in, so the
  reset test compares ``^{dout, valid}`` with x. Bench logic_bench.

* The review found the model and the transistors about 0.02 %FS apart at both ends of the temperature range.
  Three changes addressed it. The pair capacitances now come from the extracted test pairs with the wiring from
  each driven plate to its pair's common node and to g (the equal pair reads 5.671 pF a side at ss_hot, 0.6 %
  above its units alone). The comparator's offset is read from the decision of its own strobe (0.5 mV higher).
  The leakage of the summing nodes is balanced in the circuit (First integrator benches), which took the
  transistors' test pair at ss_hot from +0.007 % to -0.015 % and with it model_test_pair from +0.026 % to
  +0.014 %. In the clean-clone CI of commit 4c87773 model_test_pair and the new third pattern (0.50 on 4:4 pF,
  decisions 1, 0, 0, 1) agree within 0.014 % and 0.005 % at every corner, and model_pattern_060 within 0.015 %,
  but model_pattern_040 reads -0.021 % at ss_cold. Bench model_check, every corner.
* What is left follows the sensor, not the ratio or the temperature alone: at ss_cold the transistors read the
  6:4 and 4:6 patterns +0.021 % and +0.015 % above the model, the 4:4 pattern +0.003 % and the test pair -0.005 %,
  and at ff_hot all four agree within 0.002 %. Rerunning the model on the same decisions with its terms changed
  one at a time moved the 0.40 prediction at ss_cold by under 0.002 % for no settling residue, twice the residue,
  no vcmg kick or a third of the OTA gain, and by +0.015 % for no injection, so the injection term, taken with the
  sensor absent, carries the difference. Scratch model runs with the parameters and decisions of that
  model_check run. The transistor figure is settled: with two more periods of the 0.40 pattern before its
  windows it moved from +0.0060 % to +0.0055 % at ss_cold (scratch copy of the composed deck).

* The ratio error with the tester's trim misses its +-0.02 %FS stretch at ss_cold and ss_hot, where the
  patterns and the test pair part. Two scratch runs at ss, 1.8 V and 27 C (res and cap high) looked for where.
  The 5:5 pair as an external sensor, against the same pair in test mode, read -0.0005, +0.0021 and -0.0070 %
  with 0, 10 and 30 pF of cable on each pin, while the pair in test mode read +0.0014, +0.0017 and +0.0012 % in
  the same runs (copies of integ1_trim with the cable as a parameter). The sensor path and the specified cable do
  not part them for alternating decisions, so the first suspect, a common-plate residue that the cable
  multiplies, is not what carries the difference at 10 pF. The patterns at the same conditions (integ1_pattern)
  read -0.0040 % at 0.40, -0.0136 % at 0.60 and -0.0115 % at 0.50 against +0.0021 % for the test pair, so the
  ratio error with a trim read there is +0.006 to +0.016 %FS at 27 C. The difference lies in the patterns'
  histories of decisions, not in the test path. Which of the terms that depend on the history (the vcmg kick,
  the settling of repeated steps) carries it was not found in these runs.

* The model had no leakage term. ``tb/char/leakage.sp`` holds a, g and o1 at vcmi, vcmg and vcmo and reads the
  currents that the circuit draws from a and g with every switch open, after phase 1 and both hold switches have
  left the floating plates at their operating levels. A first cut held a and g with sources that followed the
  references and read 39 nA from g at ss_hot, which was the charging of the 10 pF cable while vcmg still crept
  by 2.5 uV/us at 41 us, so the levels are now sampled at 38 us. In test mode the sensor pin sc floated behind
  its open switch to a level that the operating point leaves undefined, and the deck read 376 pA from g in a
  scratch run and 598 pA in bench pattern_tester at ss_hot with the same header and netlist. The pin is now held
  at g's level, and the deck reads 172 pA (scratch run at ss_hot). In sensor mode it reads 51 pA from a and
  274 pA from g at ss_hot, and 0.6 pA and 2.7 pA at ss_cold, which is mostly the simulator's gmin across the
  junctions. Scratch runs of the deck with the headers and netlist of the pattern_tester run at ss_cold.
* The leak from a in phase 2 comes off the floating hold capacitor, so it moves g, and the lower plate takes the
  same charge from g. Over a whole cycle the model then moves o1 by ((Cg/Ch + 3)·q_a + q_g)/Cf1, with q the
  current times 1 us. The first cut took the charge off the hold capacitor alone and gave 14.6 uV a cycle in the
  injection deck's sensor-mode configuration with the ss_hot currents, against 16.1 uV from the sum. The model
  now gives 16.1 uV (scratch model runs with the parameters of pattern_tester at ss_cold).
* The injection deck reads o1 over whole cycles and so carries the leak in its own configuration. The model's
  share in that configuration is taken out of each kind's injection, and what remains in sensor mode is the
  share that the sensor adds on g, (C1 + C2)/Ch·q_a/Cf1. Bench pattern_tester at the four corners: the three
  pattern checks moved by +0.0009 % at ss_hot, +0.0012 % at ff_hot and under 0.00002 % at tt and ss_cold, and
  model_test_pair by under 0.000002 %. At ff_hot that takes model_pattern_060 from +0.0032 to +0.0044 % and
  model_pattern_050 from +0.0003 to +0.0015 %.
* In the tree of commit 35c016b, pattern_tester at ss_cold gives -0.0105 %FS for model_pattern_040, so the row
  is met at every corner, and the worst check is model_test_pair at -0.0156 % (ss_cold) and -0.0158 % (ss_hot).
  Bench pattern_tester at the four corners in a clean clone. The drawing of the leaves did not close it: with
  the comparator, clock generator, second integrator and bias of that tree as schematics the same bench read
  -0.0109 % at ss_cold, and with only the clock generator extracted -0.0113 % (scratch trees). Between commit
  29b6904 (-0.021 %) and 35c016b the clock generator's reset state, the second integrator's loop pins, the
  removal of the estimated wire loads and the merged pattern bench changed, and which of them moved the 0.40
  check was not isolated. The ratio error with the tester's trim met its +-0.02 %FS stretch at every corner in
  the same runs (+0.0064 %FS at worst, at ss_cold for the 0.60 pattern).
* The transistors' drift at 0.40 is not steady in its windows. At ss_cold the five period changes read +199,
  -10, -19, -41 and -62 uV against a steady -175 uV in the model without its noise term, and the first one
  stands out at every corner (+62 against about -200 uV at tt). A scratch copy of the pattern deck that wrote
  vcmg, vcmi, g and a showed g at the end of phase 1 22 mV below the model's kick in the cycle in which the mode
  changes (51 us). The difference decays with a tail that is still 0.6 to 0.8 mV at 65 and 67 us, while the
  model's kick fit keeps 0.19 of it a cycle. The changes of sensor at 87 and 113 us move it by +4.9 and -4.2 mV.
* The vcmi line is lower at the end of phase 1 than at the end of phase 2: by 0.29 mV at ss_cold and 0.13 mV
  at tt in the test pair's cycles of kind 10, and by up to 68 uV in the patterns. The hold capacitors store the
  level of phase 1, so the charge error is Cg times the mean difference, about 50 uV of o1 a cycle for the test
  pair at ss_cold. The model takes vcmi as constant.
* Rerunning the model on the same decisions with the transistors' g at the end of phase 1 in place of its own
  vcmg moved the differences at ss_cold from -0.0173, -0.0111, -0.0021 and -0.0089 % (test pair, 0.40, 0.60,
  0.50, noise term off, against the figures of the scratch deck) to -0.0154, -0.0057, -0.0054 and -0.0060 %.
  The transistors' vcmi at the end of each phase as well took them to -0.0032, -0.0025, -0.0017 and -0.0030 %,
  and at tt from -0.0070, -0.0058, +0.0008 and -0.0016 % to -0.0009, +0.0007, +0.0019 and +0.0010 %. The
  differences are carried by the levels of vcmg and vcmi at the ends of the phases. A model term for them needs
  a block bench that reads both references at the end of each phase over a history of decisions and modes, and
  the vcmi disturbance could instead be cut at the first OTA's vcmi input.
* A sensor-mode injection with the sensor in place was tried in a scratch copy of the injection deck with an
  ideal 5:5 pF sensor and 10 pF of cable on each pin at ss_cold. Its drift over the four cycles 1, 1, 0, 0 read
  +453, +450, +421, +23 and -81 uV in the periods from 39 to 79 us, against a steady -148 uV in the model,
  because vcmg and vcmi at the end of phase 1 moved by 1 mV and 0.45 mV between 61 and 69 us, so no injection
  could be read from it.
* The pattern check runs the model with its seeded noise term against a noiseless transient. At ss_cold the
  term moves the checks by up to 0.0017 % (0.50 pattern, scratch model runs), and it is left in.

Simulation time
---------------

* One whole-modulator run at tt (256 cycles after a 10 us ramp and 20 us of reset, schematic) took 11.2
  core-minutes with chgtol = 1e-18 in the first cut. Of its time points, about 85 % sat in the 50 ns after each
  clock edge, where the clock generator and the comparator switch, with steps down to 0.5 ps that the tight charge
  tolerance forced; the rest of each phase ran at the 20 ns maximum step. Scratch profile of a 70 us run at tt:
  19,200 accepted and 5,700 rejected points, 84,000 iterations, 72 % of the time in device evaluation.
* Gear with the default charge tolerance took 9,700 points for the same 70 us (scratch), and a whole run 92,000
  points, about 350 a cycle.
* Magic extracts every finger as a device of its own, which took the whole modulator from about 380 to 625
  transistors. make core merges the fingers of each extracted device (python3 -m moorc.fingers), and the benches
  simulate the merged netlists. The first integrator's phase margin moved from 77.40 to 77.76 degrees at tt with
  the merge (bench ota1_loop), because the model treats nf fingers a little differently from separate devices.

* The CI of commit f1e94eb took 29.5 minutes for the sign-off alone against the 30 minutes of the plan, and
  model_check ran integ1_pattern a second time beside the bench of that name. The two pattern rows are now read
  from model_check's run of the deck, and the model bench characterises the corner and the tester's conditions
  at once, which took its ss_hot run from 2.7 to 2.0 minutes. Bench model at ss_hot and model_check at tt.

* The decks of the whole runs, the step, pattern, charge, trim and loop benches did not set ngspice's thread
  count, and ngspice ran two OpenMP threads. integ1_trim at tt then took 231 s of core time in 122 s, against
  159 s on one thread (scratch reruns of its composed deck), and with eight benches on the machine the threads
  fought for cores, which is why it took 9 to 10 minutes a corner in the CI of commit 53e569d. Every deck now sets
  one thread, and command benches run one simulation at a time.
* The klu solver gives the same time points and iterations as the default solver and takes about a fifth off
  the run time of a transient of this size (scratch 100 us runs of the whole modulator at tt: 71 s and 57 s).
  Every transient deck uses it. It breaks .noise, so the noise deck does not.
* Where the time of a whole run goes, from ngspice's rusage and the time points of the tt whole run of commit
  53e569d: 92,343 accepted and 31,775 rejected points, 565,378 iterations (4.6 a point), 283 s of the 449 s in
  device evaluation. Of the accepted points 57 % fall within 30 ns of a clock edge, where the clock generator,
  the comparator and the switches act, and 23 % in the quiet part of each phase, which the 20 ns step limit sets.
  The tt whole run of this tree, with klu, one thread and the drawn test pairs, takes 92,815 accepted and 31,600
  rejected points and 564,650 iterations (4.5 a point), with the same share near the edges (56 % within 30 ns),
  so the gain is in the time a point costs, not in the points.
* Each way tried to halve a whole run read comparator inputs the wrong way somewhere, while with the default
  tolerances the largest input read wrong is 3.5 to 6.6 mV (the kickback). Scratch whole runs of the modulator
  deck: reltol = 2e-3 (60,527 accepted points, 347,182 iterations) read +15.4 mV as 0 at tt; reltol = 1.5e-3
  read +8.8 mV as 0 at tt; trtol = 10 read -107 mV as 1 at ff_hot; the trapezoidal rule made 6 to 30 errors at
  every corner, up to 105 mV; a 100 ns step limit in the quiet parts (530,029 iterations at tt) read -166 mV as 1
  at ff_hot. A larger Newton iteration limit (itl4 = 25) changed nothing. The whole runs keep gear with the
  default tolerances, device bypass and klu, so a whole run costs about 80 % of what it did. A comparator that
  decides with more margin in simulation, such as one with a preamplifier, is what would let the tolerances go.
* The modulator bench at tt, timed side by side with that of commit 53e569d on this machine while a CI run
  shared it, took 517 against 678 core-seconds (76 %), with the same count (115), the same model count and no
  wrong decision. Of the 517, about 280 are the whole run and about 80 the characterisation. The plan asks for
  half, so runtime stays on signoff/pending. Benches modulator of both trees, ``/usr/bin/time signoff sim``.
* The characterisation behind the model ran in parallel threads and all its decks every time. It now runs one
  deck at a time and the injection deck once for each mode that the bench needs (sensor for the modulator bench
  and the model's grid, test for the trim at the tester's conditions, both for model_check). At tt it costs about
  80 s of core time for the modulator bench (step 32 s, comparator 20 s, injection 23 s, loop 3 s, noise 0.3 s),
  against about 145 s before. The step deck was also tried at a 20 ns step limit: its residues stayed within
  2 ppm at tt, but at ff_hot vcmg 2 ns before the clock edge read 2.2 mV off, and the fit of the vcmg kick failed
  in the modulator, model and model_check benches. It stays at 5 ns. Whole sign-off of the working tree and
  ``signoff sim`` of integ1_step at ff_hot.

* Drawing the comparator and the clock generator moves every whole run onto their extractions. The modulator
  bench at tt was timed three ways on this machine, one after the other (``/usr/bin/time signoff sim
  signoff/moorc.toml modulator --corner tt``), with the same count (115), model count (115) and no wrong
  decision in each:

  ==============================================  ===========  ==========  ========  ========  ==========  =======
  tree                                             core-s       whole run   accepted  rejected  iterations  idd
                                                                (s)         points    points                (uA)
  ==============================================  ===========  ==========  ========  ========  ==========  =======
  commit 29b6904 (comparator and clock generator   399.4        306         92,815    31,600    564,650     311.8
  as schematics with wire loads)
  this tree, both as schematics, no wire loads     370.7        279.8       84,350    26,499    496,625     311.7
  this tree, both extracted                        512.4        402.6       97,242    34,158    561,771     312.6
  ==============================================  ===========  ==========  ========  ========  ==========  =======

  The extractions cost 28 % on every whole run, from the wiring they add to the nodes that switch in the first
  nanoseconds after each clock edge (857 fF in the clock generator, 72 fF in the comparator), which the step
  control must follow. A tt run with the clock generator alone extracted once read +62 and +56 mV as 0 (cycles 48
  and 166), and a rerun of the same composed deck with more nodes saved read every decision right, the numerical
  upset of the latch described under Decisions of the whole runs. No whole run of the sign-off has shown it.
* model_check ran integ1_pattern at every corner beside pattern_tester, which ran it again. The two are now one
  command bench, pattern_tester, which reads the tester-trim figures, the spreads and the model's check from one
  integ1_pattern run a corner (``python3 -m moorc.pattern``).
* With the clock generator's rows 0.125 um above its outline, its extraction holds the same devices, nets and
  capacitances as with the bottom row on the outline, apart from the order of the devices and one wiring
  capacitance (clk to vss, 1.82807 against 1.8283 fF). The brown-out case of vref_first then took about six times
  as long: vref_first at tt ran 838 s against 143 s, with 31,009 against 16,955 time points in that case and the
  same brown-out current (70.69 against 70.70 uA). Its run time therefore hangs on numerical detail rather than on
  the circuit. ``/usr/bin/time signoff sim signoff/moorc.toml vref_first --corner tt`` side by side in two clones
  of commit 5d4ccf0, one with tests/faults/clockgen_tap_implant_cut.patch applied.

CI cost
-------

Core-minutes of each CI job. The column "before" is the wall time of each run in the clean-clone CI of commit
4c87773, the last one before the leaves were drawn (154.6 core-minutes in all for commit 3006158 by the clock of
``.ci/run``). The column "priced" is what each job was priced at before it landed: the whole runs at 1.28 times
their earlier cost from the side-by-side timing above, the new cell configurations from single ``signoff run``
of each, and the other jobs at their earlier figure. The column "now" is the wall time of each run in the
clean-clone ``bash .ci/run`` of commit bcfe911, where eight simulations shared 8 cores, so it bounds the core time
from above. That run took 28.8 minutes and 165.6 core-minutes by the clock of ``.ci/run``. The budget is 150
core-minutes, so runtime stays on signoff/pending; on two cores, at about half the core-minutes plus three
minutes, it would take about 86 minutes against 90. A second clean clone of commit 450e940, which changed only
documents, gave the same figures in 29.6 minutes and 173.6 core-minutes, about 90 minutes on two cores, so the
two-core figure sits at its budget. The column "22349c0" is the same measure for the clean-clone CI of commit
22349c0, from the birth of each run folder to its last file. Only documents and their generators have changed
since bcfe911, so the sign-off's inputs are the same. That run took 36.5 minutes and 220.7 core-minutes by the
clock of ``.ci/run`` (about 113 minutes on two cores), and the clean-clone CI of 0c2b832 a few hours earlier took
33.4 minutes and 206.1 core-minutes. Every bench of over a minute took 1.1 to 1.6 times its time in bcfe911 with
the same decks, which points to the machine's speed on that day rather than to the tree. Either way runtime is
further over its budget. The column "5d4ccf0" is the same measure for the clean-clone CI of commit
5d4ccf0, with the clock generator's rows moved up and the implant check added. It took 30.9 minutes and 188.8
core-minutes by the clock of ``.ci/run`` (about 97 minutes on two cores). vref_first took 23.5 minutes against
6.9 (Simulation time gives the cause), and most other benches took less than in the CI of 22349c0.

.. list-table::
   :header-rows: 1

   * - Job
     - Runs
     - Before
     - Priced
     - Now
     - 22349c0
     - 5d4ccf0
   * - modulator (with the characterisation for count_model), testmode, testmode_gain
     - 9 (testmode_gain at tt)
     - 87 (44 modulator, 36 testmode, 7 testmode_gain)
     - 111
     - 76.2 (37.8, 30.4, 8.0)
     - 105.9 (53.5, 42.3, 10.1)
     - 83.7 (41.3, 34.5, 7.9)
   * - integ1_charge (20 mismatch samples at tt)
     - 20
     - 16
     - 16
     - 14.5
     - 20.5
     - 14.6
   * - integ1_trim
     - 4
     - 8
     - 8
     - 9.1
     - 12.4
     - 8.8
   * - integ1_step, integ1_cds, clockgen_timing
     - 12
     - 9
     - 9
     - 9.5
     - 12.3
     - 9.9
   * - ota1_loop, ota2_loop, refs_loop, bias_startup
     - 16
     - 0.6
     - 0.6
     - 0.7
     - 0.7
     - 0.8
   * - vref_first (three cases, tt and ff_hot)
     - 2
     - 3.3
     - 5 (the brown-out case added)
     - 4.3 (23.4 in the CI of commit 8801d0b, with the park change that was not kept)
     - 6.9
     - 23.5
   * - model (characterisation at the corner and at the tester's conditions, with the leakage deck, grid)
     - 4
     - 13
     - 15
     - 13.1
     - 18.5
     - 14.4
   * - model_check (removed: its check is read from pattern_tester's run)
     - 4
     - 17
     - 0
     - 0
     - 0
     - 0
   * - pattern_tester (integ1_charge at the tester's conditions, integ1_pattern at the corner, the model's check)
     - 4
     - 11
     - 16
     - 23.1
     - 26.1
     - 20.1
   * - planted faults of signoff/moorc.toml (the start-up fault now rebuilds the cells with make core, the
       test-pair fault runs the model at tt, the logic fault)
     - 3
     - about 3
     - 4
     - 3.9 (233 s of wall time)
     - 3.5 (210 s of wall time)
     - 3.0 (178 s of wall time)
   * - logic_bench, logic_flow
     - 2
     - 3
     - 3
     - 2.7
     - 3.7
     - 3.0
   * - pytest, make core, and signoff/ota_ab.toml, integ1.toml, testcaps.toml with their layout faults
     -
     - under 3
     - under 3
     - under 3
     - under 3
     - under 3
   * - signoff/integ2.toml, comparator.toml, clockgen.toml and bias.toml (new), each with DRC, LVS, extraction,
       its row and its layout fault
     -
     -
     - 7 (0.2, 1.4, 3.8 and 1.7 core-minutes alone)
     - under 3 of wall time
     - under 3 of wall time
     - under 3 of wall time
   * - implant check of the seven drawn cells in pytest, which draws each, and the implant fault of clockgen.toml
       (new)
     - 8
     -
     - 0.1 (3 s for the pytest file, 2 s for the fault, each timed alone)
     -
     -
     - under 0.1 (the whole pytest run 6.9 s, the fault 2 s)
   * - total
     -
     - 154.6 by ``time`` (clean-clone CI of 3006158)
     - 180
     - 165.6 by ``time`` (clean-clone CI of bcfe911), 173.6 (450e940)
     - 220.7 by ``time`` (206.1 in the clean-clone CI of 0c2b832)
     - 188.8 by ``time``

The supply current of the whole runs at each corner, with the leaves as schematics with estimated wire loads
(CI of commit 3006158) and with every leaf drawn and extracted (CI of commit bcfe911), in uA:

.. list-table::
   :header-rows: 1

   * - Corner
     - Leaves as schematics
     - Leaves extracted
   * - tt
     - 311.8
     - 314.1
   * - ss_cold
     - 207.1
     - 217.6
   * - ss_hot
     - 315.9
     - 313.1
   * - ff_hot
     - 499.4
     - 485.7

At tt the comparator and the clock generator, extracted, add 0.9 uA between them (the side-by-side timing
above, 312.6 against 311.7 uA), and the bias's extraction gives the same ib1 as its schematic at tt once the
schematic carries the drawn fingers (Bias and references). The supply current follows
the bias current, which bias_startup of the same CI reads as 3.82, 5.23, 5.29 and 7.61 uA on ib1 at ss_cold, tt,
ss_hot and ff_hot. The schematic's ib1 at the outer corners was not rerun, so how much of the change at ss_cold
(+10.5 uA) and ff_hot (-13.6 uA) comes from the finger widths is not separated.
