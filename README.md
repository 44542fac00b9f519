# Moorc

Moorc is a ratiometric capacitance-to-digital readout IP in SKY130 for a differential capacitive pressure cell.
A single-ended second-order switched-capacitor delta-sigma modulator uses the cell's two capacitors, C1 and C2,
both as sampling capacitors and as the feedback DAC of its first integrator, so the mean of its bit stream is
C2/(C1+C2) by charge balance alone. The first integrator uses improved correlated double sampling. Two hold
capacitors store the OTA input separately for y = 1 and y = 0, which cancels the offset and most of the
finite-gain error on the sensor's common plate.

```
            s1 -- C1 --+                    +------ Cf1 30 pF ------+
  sensor               sc -- g --[Ch1|Ch2]-- a -- ota_ab -------------+-- o1 -- integ2 -- o2 -- comparator -- q
  (off chip) s2 -- C2 --+      integ1: drive, CDS and reset switches          (ota_ab)      (StrongARM, SR)   |
                                                                                                             |
  testcaps    5:5 pF and 5:4.5 pF MIM pairs, switched in place of s1, s2 and sc by test and tsel, wells on vref |
  clockgen    clk, rst ---> non-overlapping phases, y[n] and y[n-1] registers, switch drivers <--------------+
                                         +--> y
  bias        constant gm with start-up ---> ib1, ib2, and buffered vcmi, vcmg, vcmo
```

## Results

Every figure below comes from the `signoff run signoff/moorc.toml` of the clean-clone `bash .ci/run` of commit
bcfe911 (28.8 minutes and 165.6 core-minutes on 8 cores, against a budget of 150), at the four corners tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Every leaf (both
integrators with their OTAs, the test pairs, the comparator, the clock generator and the bias) is simulated from
its extraction, and the top level that joins them is a netlist with estimated wire loads on its routes. The worst
corner is named.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| 256-cycle count, ratio 0.45 | 112.2 to 118.2 | 115 | all corners | extracted leaves |
| 256-cycle count, test mode, equal pair | 125 to 131 | 127 to 128 | tt, ss_cold | extracted leaves |
| 256-cycle count, test mode, gain pair (C1 5 pF, C2 4.5 pF) | 118.3 to 124.3 (own row, tt) | 121 | tt | extracted leaves |
| wrong decisions beyond 10 mV, whole runs | 0 (own rows) | 0 | all runs | extracted leaves |
| supply current, tt | 500 uA or less | 314.1 uA (311.8 with the leaves as schematics, CI of 3006158) | tt | extracted leaves |
| charge error per cycle, equal test pair, 20 mismatch samples | +-0.3 % | -0.013 to -0.001 % | tt | extracted leaves |
| charge error left by a test-mode trim, same corner | +-0.1 % (own row) | -0.009 to 0.002 % | ff_hot | extracted leaves |
| ratio 0.40, periodic pattern, less the test pair at the same corner | +-0.1 % (own row) | -0.010 to -0.002 % | ss_hot | extracted leaves |
| ratio 0.60, periodic pattern, less the test pair at the same corner | +-0.1 % (own row) | -0.017 to -0.006 % | ss_hot | extracted leaves |
| ratio 0.50 (1, 0, 0, 1), periodic pattern, less the test pair at the same corner | +-0.1 % (own row) | -0.015 to -0.008 % | ff_hot | extracted leaves |
| ratio error at 0.40 with the tester's trim (1.8 V, 27 C) | +-0.1 %FS (own row), +-0.02 stretch | -0.003 to 0.002 %FS, stretch met | ff_hot | extracted leaves |
| ratio error at 0.60 with the tester's trim | +-0.1 %FS (own row), +-0.02 stretch | 0.000 to 0.008 %FS, stretch met | ss_cold | extracted leaves |
| ratio error at 0.50 with the tester's trim | +-0.1 %FS (own row), +-0.02 stretch | 0.001 to 0.008 %FS, stretch met | tt | extracted leaves |
| the same with the leakage balance's junctions at 0.5 and 2 times (scratch skew runs, ss_hot and ff_hot) | aim: a move of 0.02 %FS at most | -0.031 to +0.069 %FS | ff_hot | extracted leaves, commit 35c016b |
| spread of the period changes, three patterns | 500 uV or less (own rows) | 13 to 360 uV | ff_hot | extracted leaves |
| first OTA DC gain in its integrator | 66 dB or more | 76.7 to 80.1 dB | ff_hot | extracted core |
| first integrator phase margin | 55 deg or more | 74.9 to 77.8 deg | ss_cold | extracted core |
| o1 less vcmo at the loop bench's operating point | +-20 mV (own row) | -0.33 to 0.10 mV | ff_hot | extracted core |
| first integrator settling, 0.05 %, 6 pF, slowest of four kinds of step | 0.9 us or less | 0.39 to 0.66 us | ss_hot | extracted leaves |
| improved CDS, o1 change seen by the floating capacitor, one against two | 2 or more (own row, 3 in theory) | 2.96 to 3.07 | ss_cold | extracted leaves |
| second integrator phase margin | 55 deg or more | 88.3 to 90.1 deg | ff_hot | extracted integ2 |
| vcmi buffer phase margin | 55 deg or more | 88.3 to 88.8 deg | tt | extracted leaves |
| vcmg follower phase margin | 55 deg or more | 89.9 to 91.0 deg | tt | extracted leaves |
| vcmo follower phase margin | 55 deg or more (own row) | 88.7 to 89.4 deg | ff_hot | extracted leaves |
| bias start-up from a 10 us ramp | 20 us or less | 10.3 to 11.8 us | ss_cold | extracted bias |
| vcmo when reset ends, less its final value | +-5 mV (own row) | -2.8 to -1.8 mV | ss_hot | extracted bias |
| vref 100 us ahead of vdd: current from vref while vdd is off | 1 uA or less (own row, tt and ff_hot) | 0.010 to 0.013 uA | tt | extracted leaves |
| vref 100 us ahead of vdd: vdd pulled up behind 10 ohm | 1 mV or less (own row, tt and ff_hot) | 0.0007 to 0.0008 mV | ff_hot | extracted leaves |
| vdd ramping over 1 ms under vref, reset high: current from vref | 1 uA or less (own row, tt and ff_hot) | 70.7 to 249 uA, missed (signoff/pending) | ff_hot | extracted leaves |
| clock phase gaps | 10 ns or more | 22.5 to 56.5 ns | ff_hot | extracted clock generator |
| equal pair's ratio less 0.5 | +-20 ppm (own row) | -0.064 to -0.048 ppm | ss_cold | extracted test pairs |
| gain pair's ratio less 4.5/9.5 | +-20 ppm (own row) | 2.17 to 2.79 ppm | ff_hot | extracted test pairs |
| ratio error after trim, 0.40 to 0.60, 65,536 cycles through sinc2 | +-0.1 %FS | -0.009 to 0.004 %FS | ss_hot | model |
| ratio error after trim (stretch) | +-0.02 %FS | -0.009 to 0.004 %FS | ss_hot | model |
| ratio error before trim (stretch) | +-0.3 %FS | 0.007 to 0.017 %FS | tt | model |
| offset of the equal pair that the model's trim removes | +-0.3 %FS (own row, tt) | 0.014 %FS | tt | model |
| model less transistors, 256-cycle count | +-2 | 0 | all corners | model and extracted leaves |
| model less transistors, drift at ratio 0.40 | +-0.02 %FS (own row) | -0.011 to -0.001 %FS | ss_cold | model and extracted leaves |
| model less transistors, drift at ratio 0.60 | +-0.02 %FS (own row) | -0.002 to 0.005 %FS | ff_hot | model and extracted leaves |
| model less transistors, drift at ratio 0.50 | +-0.02 %FS (own row) | -0.011 to 0.001 %FS | ss_cold | model and extracted leaves |
| model less transistors, drift of the equal test pair | +-0.02 %FS (own row) | -0.0197 to -0.001 %FS | ss_cold | model and extracted leaves |
| decimator bench failures, unknown outputs after reset | 0 | 0, 0 | | RTL (Verilator, Icarus) |
| decimator setup slack (slow library), hold slack (fast library), 5 % derate | 0 ns or more | 19.385 ns, 0.166 ns | hold | routed layout (OpenROAD, sky130hd) |
| decimator routing, DRC and antenna violations | 0 | 0 | | routed layout |

The whole runs and the model, per corner:

| Corner | Count | Model count | Count, test mode | Supply current | Current from vref | Vo1 range | Trim (model) | Ratio error after trim (model) |
|---|---|---|---|---|---|---|---|---|
| tt | 115 | 115 | 127 | 314.1 uA | 9.0 uA | 0.62 to 1.19 V | 0.014 %FS | 0.004 %FS |
| ss_cold | 115 | 115 | 127 | 217.6 uA | 8.9 uA | 0.55 to 1.07 V | 0.014 %FS | -0.005 %FS |
| ss_hot | 115 | 115 | 128 | 313.1 uA | 8.9 uA | 0.54 to 1.09 V | 0.014 %FS | -0.009 %FS |
| ff_hot | 115 | 115 | 128 | 485.7 uA | 9.0 uA | 0.65 to 1.32 V | 0.018 %FS | -0.008 %FS |

The model reads its trim from the equal pair at 1.8 V and 27 C of each process corner and applies it at the
corner's own supply and temperature, and pattern_tester does the same on the transistors: it reads the equal pair
in integ1_charge at the tester's conditions and three periodic patterns at the corner (0.40 on 6:4 pF, 0.60 on
4:6 pF and 0.50 on 4:4 pF with decisions 1, 0, 0, 1, each with 10 pF of cable). With every leaf drawn the
stretch of +-0.02 %FS is met at every corner. The kit gives every corner the same junction leakage, so the
leakage balance of the summing nodes is also run with its junctions scaled (the skew row above), which the
stretch does not survive. The kit's MIM mismatch gives the equal pair's ratio a 3 sigma spread of 0.010 %FS,
which the trim carries into every reading.

The bias buffers vcmi, vcmg and vcmo, and each of the three loops is broken at the bias's own loop pins in
refs_loop. With vref 100 us ahead of vdd (vref_first), the drive pull-ups and the test pairs' gates, whose wells
sit on vref, draw nanoamperes from vref and leave vdd at its source's level. While vdd ramps slowly under vref
with reset high (a brown-out), 71 uA (tt) to 249 uA (ff_hot) still flow from vref through the test pairs'
transmission gates into their park devices (signoff/pending). The clock generator's own rows are met at every
corner.

Every leaf of the IP is drawn. Each passes DRC in KLayout and Magic and LVS in netgen in its own configuration,
with its one row and a planted layout fault that a check catches (SIGNOFF PASS each):

| Cell | Size (um) | Area (um2) | Matching | Row on the cell alone |
|---|---|---|---|---|
| integ1, the first integrator with the OTA as a subcell | 188.6 by 170.7 | 32,188 | Cf1 of 18 units, hold capacitors of two units each | o1_rest on the extraction |
| ota_ab | 85.0 by 37.6 | 3,196 | input pair and first-stage mirror in abba order with dummies, bias mirror units interleaved | ota2_pm on the extraction |
| testcaps, the test pairs | 433.9 by 73.2 | 31,759 | both pairs common-centroid in two dimensions as mirror halves inside a ring of dummies | pair ratios (equal pair -0.064 to -0.048 ppm off 0.5, gain pair 2.17 to 2.79 ppm off 4.5/9.5) |
| integ2, with its OTA as a subcell | 111.4 by 85.8 | 9,555 | Ca and Cb from one 0.5 pF unit | ota2_pm_drawn (87.8 to 89.4 deg) |
| comparator | 20.7 by 20.8 | 431 | input pair common-centroid with dummies, latch mirror-symmetric with equal output loads | comparator_decide at +-2 mV (no wrong decision) |
| clockgen | 106.9 by 59.0 | 6,301 | gates in rows, the two delay chains alike | clock_gap12_drawn, clock_gap21_drawn (22.5 to 56.5 ns) |
| bias | 429.4 by 611.8 | 262,698 | beta-multiplier devices and mirrors common-centroid, each divider one serpentine with dummies | bias_startup (10.3 to 11.7 us) |

The areas are each cell's area_um2 from its `signoff run`. The bias is mostly decoupling: 250 pF on vcmg, 96 pF
on vcmo, 20 pF each on vcmi and its divider tap and 10 pF on the vcmo tap, as MIM units of 40 um or less over
the bias's own devices (doc/design_notes.rst, Bias and references, gives the trade against a faster vcmg
follower).

![first integrator layout](doc/integ1_layout.png)

![test pairs layout](doc/testcaps_layout.png)

![second integrator layout](doc/integ2_layout.png)

![comparator layout](doc/comparator_layout.png)

![clock generator layout](doc/clockgen_layout.png)

![bias layout](doc/bias_layout.png)

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. signoff/moorc.toml ends in SIGNOFF OPEN,
because rows on signoff/pending miss. `signoff/pending` lists every row and budget that is not met, with its
reason, its best figure and what was tried. CI's core time is over its budget (pending row runtime).

## Use

The project needs ngspice, Magic and netgen, KLayout's Python module, Verilator, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command that judges the benches and the
drawn cells against the specification's limits (`signoff help`). Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. On a fresh machine:

    bash .ci/run          # installs what it needs, runs the tests and the whole sign-off
    make typ              # the modulator at typical, prints the 256-cycle count
    make test             # what CI runs: pytest, make core, then signoff run on each configuration

| Target | Runs |
|---|---|
| `make core` | draws every leaf of the IP (the OTA, both integrators, the test pairs, the comparator, the clock generator and the bias) into `build/layout/*.gds`, extracts each with Magic and merges the fingers of each extracted device (`build/extracted/*.merged.spice`) |
| `make typ` | the whole modulator at tt, sensor ratio 0.45 |
| `make corners` | every bench at every corner, without mismatch |
| `make mc` | the first-integrator charge bench over 20 fixed-seed mismatch samples at tt, and integ1_pattern over the same 20 seeds (printed, not a row) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make model` | the real-number model at every corner: its characterisation decks, the ratio grid through the decimator under Verilator, and its check against integ1_pattern on the transistors (doc/model.rst) |
| `make logic` | the sinc2 decimator's bench around the model under Verilator, its reset test in Icarus, and the stock OpenROAD flow on sky130hd with the timing of the routed block at the slow and fast libraries |
| `make testmode` | test mode with the equal and the gain pair at tt, the model's test-mode words, and doc/tester_procedure.md from them |
| `make datasheet` | doc/datasheet.md and its plots from the last `signoff run signoff/moorc.toml` (run first if there is none) |
| `make test` | pytest, then `signoff run` on the configuration of each drawn cell and on signoff/moorc.toml |

Each drawn cell is judged twice. Its own configuration of kind analog (signoff/ota_ab.toml, integ1.toml,
integ2.toml, testcaps.toml, comparator.toml, clockgen.toml and bias.toml) runs DRC in KLayout and Magic, LVS in netgen, the
capacitance extraction, one row on the cell alone and a planted layout fault. The rows are the stability of each
integrator on its extraction, the pair ratios of the test pairs, the comparator's decisions at +-2 mV and the clock
generator's phase gaps, and the start-up of the bias. In signoff/moorc.toml every drawn cell carries its layout,
so every bench there simulates the extractions, and the top level moorc is a netlist that the decks include.

The sign-off's DRC passes an implant whose edge lies on the edge of its diffusion or tap. The kit asks for
0.125 um of n or p implant round every diffusion and tap (n/psdm.5a and 5b), so `python3 -m moorc.implants`
checks that on each drawn cell in pytest, and signoff/clockgen.toml plants a clock generator whose tap implant
stops on its tap's edge, which the sign-off's DRC passes and this check catches.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block (leaves `ota_ab`, `bias`, `comparator`, `clockgen`, `testcaps`; the drawn core `integ1`; levels `integ2`, `moorc`) |
| `layout/` | one klayout.db script a drawn cell (`ota_ab.py`, `integ1.py`, `integ2.py`, `testcaps.py`, `comparator.py`, `clockgen.py`, `bias.py`), the drawing module that they share (`draw.py`), and `picture.py`, which draws the layout pictures in doc/ |
| `tb/` | ngspice testbenches, one for each row, `tb/char/` for the model's characterisation, and `crossings.toml` for `make crossings` |
| `model/` | the real-number model of the loop (`moorc_model.sv`) and its top with the decimator (`model_top.sv`) |
| `rtl/`, `verif/` | the sinc2 decimator, its self-checking bench around the model and its reset test |
| `flow/` | the OpenROAD flow script of the decimator, its configuration, constraints and timing script |
| `moorc/` | Python measurements (count, currents, Vo1 range, decision errors, ratio error, trim, model parameters), the bench commands of the modulator, the model and the decimator, the generators of the tester procedure and the datasheet, the finger merge of extracted netlists, and the implant check of the drawn cells |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | `moorc.toml`, one configuration a drawn cell (`ota_ab.toml`, `integ1.toml`, `integ2.toml`, `testcaps.toml`, `comparator.toml`, `clockgen.toml`, `bias.toml`), the copies of the locked limits, and the pending list |
| `doc/` | datasheet, tester procedure, model description, design review, design notes with the CI cost table, crossings, plots and the layout pictures |
