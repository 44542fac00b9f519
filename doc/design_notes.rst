Design notes
============

Each entry is a failure met while the first cut was built: what failed, why, what was changed, and the run
that showed it. Runs named "scratch" were plain ngspice decks outside the repository; the others are benches of
``signoff/moorc.toml`` run with ``signoff sim`` on the schematic.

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

Simulation time
---------------

One whole-modulator run at tt (256 cycles after a 10 us ramp and 20 us of reset, schematic) took 11.2 core-minutes
with chgtol = 1e-18, against the 7 core-minutes that the plan allows once the core is extracted. The tighter charge
tolerance costs about 1.6 times. Bench modulator at tt, on a machine that was running two other simulations.
