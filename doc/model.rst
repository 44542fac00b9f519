Real-number model
=================

``model/moorc_model.sv`` follows the loop one modulator period at a time. At each clock edge the comparator
decides on the second integrator's output, and the two phases of the first integrator are then solved as charge
balances of its nodes with a finite-gain OTA. What the block benches measure is added on top of that balance.
``model/model_top.sv`` feeds the decisions into the sinc2 decimator (``rtl/sinc2.sv``), and both run under
Verilator. The model starts from the reset state of the circuit: o1 and o2 at vcmo, the hold capacitor of y = 0
charged to vcmi - vcmg, the other one empty, and the first decision after reset forced to 0.

Phase equations
---------------

With q_f the charge on the plate of Cf1 that moves between a and g, h(y) the voltage of the hold capacitor of
decision y, g1 the level of g at the end of phase 1 and A the OTA's DC gain:

* phase 1: g = g1 = vcmg + e, where e is what is left of the vcmg kicks. Cf1 and Ch(y[n-1]) share node a, so
  q_f + Ch·h(y[n-1]) is kept less the charge q_a that leaks from a in a phase, and the OTA holds
  a = vcmi - (o1 - vcmo)/A. Ch(y[n-1]) then stores a - g1.
* phase 2: the charge of node g (C1, C2, the plate and cable capacitance Cs and Cf1) is kept while C1 returns
  to vss or C2 rises to vref, less the charge q_g that leaks from g, and Ch(y[n]) floats, so a = g + h(y[n]).
  The leak from a discharges Ch(y[n]) by q_a, whose lower plate takes q_a from g as well. The settling residue
  of the step's kind is added to o1 and shared back onto g, then the injected charge of that kind.
* second integrator: o2 moves by -(Ca·(o1 in phase 2 - vcmo) - Cb·(o1 in phase 1 - vcmo))/Cf2, with the leak
  of its finite gain.
* vcmg: the drive charge of phase 1, q = Vref·C1·y[n] - C2·(level of C2's plate before), moves e to
  e·left + q·(volts per coulomb), and phase 2 leaves a share of it.
* the sampled noise of g is added to g1 as a seeded normal term.

Terms and where they come from
------------------------------

Every term is taken at the bench's own corner. The characterisation decks run through the corner's header and
netlist, extracted core included, in the run folder of the bench that needs them.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - OTA DC gain A (both integrators)
     - ``tb/ota1_loop.sp``, gain_db
   * - settling residue of each kind of step (y[n-1], y[n]), in ppm of the step
     - ``tb/integ1_step.sp``, residue_01_ppm to residue_00_ppm
   * - vcmg kick: share left at the end of phase 1, volts per coulomb of drive charge, share left after phase 2
     - ``tb/integ1_step.sp``, vcmg before, at the end of phase 1 and at the end of phase 2 for each kind, fitted
   * - injected charge of each kind, sensor mode
     - ``tb/char/injection.sp`` with test=0: the sensor pins with their cable and no sensor, drive plates at vref
   * - injected charge of each kind, test mode
     - ``tb/char/injection.sp`` with test=1: the equal pair with vref at 0, because the pair cannot be taken out
   * - leaked charge q_a and q_g, each mode
     - ``tb/char/leakage.sp``: the currents out of a and g with every switch open, while a, g and o1 are held at
       vcmi, vcmg and vcmo, over half the 2 us clock period
   * - vcmi (as seen at node a), vcmg, vcmo
     - ``tb/char/injection.sp``, levels at the end of phase 1
   * - comparator offset
     - ``tb/char/comparator.sp``, input stepped by 0.5 mV through 2 kohm and 1.5 pF
   * - sampled noise of g (an estimate)
     - ``tb/char/noise.sp``: integrated .noise of the common plate on the hold switch, 20 pF of sensor and cable
   * - Cf1, Ch, Ca, Cb, Cf2
     - the cap_mim_m3_1 instances of the netlist, with the kit's capacitance per area and edge shrink at the corner
   * - the test pairs
     - the units of the extracted test pairs as above, with the extracted wiring from each driven plate to its
       pair's common node and to g
   * - parasitic capacitance of g
     - the extracted core's capacitors on sc, the wire load of g, and the extracted wiring of g and of the test
       pair's common node, less that of the driven plates

The injection deck reads o1 over whole cycles, so its figures already carry the leak as that deck has it, with
no sensor on g or with vref at 0. The model runs the deck's decisions in its configuration with and without the
leaked charges, and the difference is taken out of the injected charge of each kind, so that the leak is
counted once. In sensor mode the term then adds the share of the leak from a that the sensor's capacitance on g
carries to o1. In test mode the deck has the pair in place, so the two nearly cancel.

Ngspice's devices are silent in a transient, so the noise term is the integrated noise of the on state of the
hold switch with the plate capacitance, which is kT/C and the vcmg buffer's noise. It is an estimate, not a
periodic noise analysis.

Runs
----

The bench ``model`` characterises the blocks at its corner and, for the trim, at the tester's conditions of the
same process corner (1.8 V, 27 C, the corner's header with supply and temperature changed). The trim is the
equal pair's reading at the tester's conditions less 0.5. At the corner's own conditions the model reads a grid of
ratios from 0.40 to 0.60 in steps of 0.01 with C1 + C2 of 8, 10 and 12 pF, each over 65,536 cycles through the
decimator. It prints the worst error before and after the trim, the trim, the decimated words of both test pairs
at the tester's conditions, the Vo1 range over the grid, the cycles beyond vcmo +- 0.5 V, and the 3 sigma spread
of the equal pair's ratio from the kit's MIM mismatch, which the trim carries into every reading. The errors of
each grid point are written to ``ratio_error.csv`` in the run folder.

Each bench runs its decks one after another, and the injection and leakage decks once for each mode that it
needs: the modulator bench and the grid in sensor mode, the trim in test mode, and pattern_tester in both.

The bench ``pattern_tester`` runs ``tb/integ1_pattern.sp`` once on the transistors. From that run it prints the
error of each pattern less the equal pair read at the tester's conditions (``tb/integ1_charge.sp``), and it runs the
same decisions, sensor values and modes through the model, reads both with the deck's own formulas, and prints the
differences for the equal pair and the three patterns (0.40 on 6:4 pF, 0.60 on 4:6 pF, and 0.50 on 4:4 pF with decisions 1, 0, 0, 1, which
kick vcmg). The pattern drifts are a check of the model and none of its inputs. The planted model fault aims at
the row trim_tester, the model's trim at tt, so its rerun costs one corner.

The modulator bench runs the model for the same 256 cycles as the transistors, with the terms characterised at its
corner in its own run folder, and prints count_model and count_diff.

Limits of the model
-------------------

* The residues are taken at 6 pF on each plate and scaled with the step, so smaller sensors are modelled with
  the relative settling of the largest one.
* The injected charge of the sensor mode is taken without the sensor, so the injection's share that depends on
  the capacitance of g is that of 10 pF of cable instead of 20 to 22 pF.
* The vcmg buffer is linear in the model. Its levels are taken at 50 us, while in the whole runs vcmo still
  rises by about 35 mV over the first 15 cycles.
* The drive plates' settling and the second integrator's settling are not modelled apart.
* The leak is taken at fixed levels of a, g and o1 and split evenly between the phases. The plates of the idle
  hold capacitor also leak, and that charge, which reaches a or g when the capacitor is next used, is not
  modelled.
