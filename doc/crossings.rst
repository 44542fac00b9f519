Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with
``make crossings`` (``signoff sim tb/crossings.toml``), with every leaf simulated from its extraction with its
fingers merged (the first integrator and its OTA, the second integrator, the test pairs, the comparator, the clock
generator and the bias), on the tree of commit 98e44c4. The configuration tb/crossings.toml adds four corners to
those of signoff/moorc.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_passive_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_passive_high
     - ff
     - 1.98 V
     - 125 C
     - high

Every row of signoff/moorc.toml that these benches feed was met at every crossing (76 row values). The
comparator missed its own row at ff_hot_low, which is now the row comparator_decide_crossings of
tb/crossings.toml, listed on signoff/pending. The main figures follow.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_high
     - ff_hot_low
     - ss_cold_passive_low
     - ff_hot_passive_high
     - Limit
   * - first OTA DC gain, dB (ota1_loop)
     - 81.4
     - 70.1
     - 79.9
     - 78.3
     - 66 or more
   * - first integrator phase margin, deg (ota1_loop)
     - 79.0
     - 76.6
     - 72.4
     - 79.6
     - 55 or more
   * - o1 less vcmo at the loop's operating point, mV (ota1_loop)
     - 0.11
     - -0.69
     - 0.07
     - -0.12
     - within 20
   * - second integrator phase margin, deg (ota2_loop)
     - 90.7
     - 88.0
     - 87.9
     - 90.4
     - 55 or more
   * - slowest settling to 0.05 %, us (integ1_step)
     - 0.64
     - 0.38
     - 0.26
     - 0.70
     - 0.9 or less
   * - charge error per cycle, equal test pair, % (integ1_charge)
     - -0.0070
     - 0.0063
     - -0.0062
     - 0.0086
     - within 0.3
   * - bias start-up, us (bias_startup)
     - 10.9
     - 10.8
     - 11.4
     - 11.1
     - 20 or less
   * - vcmo when reset ends less its final value, mV (bias_startup)
     - -3.1
     - -1.5
     - -1.3
     - -3.5
     - within 5
   * - vcmi, vcmg and vcmo phase margins, deg (refs_loop)
     - 88.8, 90.2, 89.4
     - 88.9, 91.1, 88.8
     - 87.7, 89.6, 88.8
     - 90.1, 92.1, 89.6
     - 55 or more
   * - shorter phase gap, ns (clockgen_timing)
     - 22.2
     - 33.1
     - 40.8
     - 22.5
     - 10 or more
   * - strobe after phase 2, registers before phase 1, ns (clockgen_timing)
     - 6.5, 5.8
     - 9.2, 8.5
     - 14.4, 10.8
     - 5.7, 5.9
     - 1 or more
   * - wrong decisions at 2 mV in 20 (comparator_decide)
     - 0
     - 1
     - 0
     - 0
     - none

The first OTA's gain is lowest at ff_hot_low (70.1 dB), where the low supply and the hot fast devices cost it
about 6 dB against ff_hot. The settling at ff_hot_passive_high (0.70 us) is the slowest step of the four kinds,
with the high MIM corner on Cf1. At ff_hot_low the comparator read the first -2 mV input after reset as 1 (the
cycle from 7 us, after it had read +2 mV right in the cycle before) and decided the other 19 inputs right; a
rerun gave the same. The comparator alone at ff_hot (comparator.toml) decides every input right, with about
1 mV of margin on the 2 mV of the row. The whole modulator and mismatch were not run at the crossings. In the
whole runs an error of the comparator is shaped by both integrators. ``make crossings`` took 3.9 minutes and 13.6 core-minutes on 8 cores.
