Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with
``make crossings`` (``signoff sim tb/crossings.toml``), on the drawn core's extraction with its fingers merged and
the other blocks as schematics with their estimated wire loads. The configuration tb/crossings.toml adds four
corners to those of signoff/moorc.toml.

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

Every row of signoff/moorc.toml that these benches feed was met at every crossing (60 row values). The main
figures follow.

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
     - 69.3
     - 79.9
     - 77.6
     - 66 or more
   * - first integrator phase margin, deg (ota1_loop)
     - 78.9
     - 75.9
     - 72.3
     - 78.9
     - 55 or more
   * - o1 less vcmo at the loop's operating point, mV (ota1_loop)
     - 0.11
     - -0.81
     - 0.08
     - -0.17
     - within 20
   * - second integrator phase margin, deg (ota2_loop)
     - 90.6
     - 88.1
     - 87.7
     - 90.4
     - 55 or more
   * - slowest settling to 0.05 %, us (integ1_step)
     - 0.63
     - 0.59
     - 0.22
     - 0.72
     - 0.9 or less
   * - charge error per cycle, equal test pair, % (integ1_charge)
     - -0.030
     - 0.031
     - -0.012
     - 0.005
     - within 0.3
   * - bias start-up, us (bias_startup)
     - 8.7
     - 6.4
     - 9.2
     - 7.9
     - 20 or less
   * - shortest phase gap, ns (clockgen_timing)
     - 17.6
     - 26.5
     - 32.3
     - 17.9
     - 10 or more
   * - wrong decisions at 2 mV in 20 (comparator_decide)
     - 0
     - 0
     - 0
     - 0
     - none

The first OTA's gain is lowest at ff_hot_low (69.3 dB), where the low supply and the hot fast devices cost it
about 7 dB against ff_hot, and it keeps 3.3 dB over the row. The settling at ff_hot_passive_high (0.72 us) is the
slowest step of the four kinds, a y = 0 step after a y = 1 (kind 10), with the high MIM corner on Cf1.
No block stopped working at a crossing, so no case was added as a row. The whole modulator and mismatch were
not run at the crossings.
