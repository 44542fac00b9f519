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
  testcaps    5:5 pF and 5:4.5 pF MIM pairs, switched in place of s1, s2 and sc by test and tsel             |
  clockgen    clk, rst ---> non-overlapping phases, y[n] and y[n-1] registers, switch drivers <--------------+
                                         +--> y
  bias        constant gm with start-up ---> ib1, ib2, vcmi, vcmg, vcmo
```

## Results

Every figure below comes from the `signoff run signoff/moorc.toml` of the clean-clone `bash .ci/run` of commit
3e980e1 (28.8 minutes and 197 core-minutes on 8 cores), which doc/datasheet.md also reads, at the four
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), with the
drawn first integrator and OTA simulated from their extractions and the other blocks as schematics with estimated
wire loads. The worst corner is named.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| 256-cycle count, ratio 0.45 | 112.2 to 118.2 | 115 to 116 | all corners | extracted core |
| 256-cycle count, test mode, equal pair | 125 to 131 | 128 | all corners | extracted core |
| 256-cycle count, test mode, gain pair (C1 5 pF, C2 4.5 pF) | 118.3 to 124.3 (own row, tt) | 122 | tt | extracted core |
| wrong decisions beyond 10 mV, whole runs | 0 (own rows) | 0 | all runs | extracted core |
| supply current, tt | 500 uA or less | 301.7 uA | tt | extracted core |
| charge error per cycle, equal test pair, 20 mismatch samples | +-0.3 % | -0.022 to -0.013 % | tt sample 6 | extracted core |
| charge error left by a test-mode trim | +-0.1 % (own row) | -0.019 to -0.003 % | ss_cold | extracted core |
| charge error at ratio 0.40 less the test pair's, periodic pattern | +-0.1 % (own row) | 0.003 to 0.039 % | ss_cold | extracted core |
| charge error at ratio 0.60 less the test pair's, periodic pattern | +-0.1 % (own row) | 0.002 to 0.030 % | ss_cold | extracted core |
| first OTA DC gain in its integrator | 66 dB or more | 76.2 to 80.1 dB | ff_hot | extracted core |
| first integrator phase margin | 55 deg or more | 74.9 to 77.8 deg | ss_cold | extracted core |
| o1 less vcmo at the loop bench's operating point | +-20 mV (own row) | -0.39 to 0.11 mV | ff_hot | extracted core |
| first integrator settling, 0.05 %, 6 pF, slowest of four kinds of step | 0.9 us or less | 0.39 to 0.66 us | ss_hot | extracted core |
| second integrator phase margin | 55 deg or more | 88.5 to 89.9 deg | ff_hot | extracted OTA |
| bias start-up from a 10 us ramp | 20 us or less | 4.8 to 10.1 us | ss_cold | schematic |
| improved CDS, o1 change seen by the floating capacitor, one against two | 2 or more (own row, 3 in theory) | 2.96 to 3.05 | ss_cold | extracted core |
| ratio error after trim, 0.40 to 0.60, 65,536 cycles through sinc2 | +-0.1 %FS | -0.046 to -0.004 %FS | ss_hot | model |
| ratio error after trim (stretch) | +-0.02 %FS | -0.046 to -0.004 %FS, missed at ss_hot and ff_hot | ss_hot | model |
| ratio error before trim (stretch) | +-0.3 %FS | -0.027 to 0.019 %FS | ss_hot | model |
| model less transistors, 256-cycle count | +-2 | -1 to 0 | ss_cold | model and extracted core |
| model less transistors, drift at ratio 0.40 | +-0.02 %FS (own row) | -0.022 to -0.005 %FS, missed at ss_cold | ss_cold | model and extracted core |
| model less transistors, drift at ratio 0.60 | +-0.02 %FS (own row) | -0.010 to -0.006 %FS | ss_hot | model and extracted core |
| model less transistors, drift of the equal test pair | +-0.02 %FS (own row) | -0.001 to 0.020 %FS, missed at ss_hot | ss_hot | model and extracted core |
| decimator bench failures, unknown outputs after reset | 0 | 0, 0 | | RTL (Verilator, Icarus) |
| decimator setup slack (slow library), hold slack (fast library), 5 % derate | 0 ns or more | 19.385 ns, 0.166 ns | hold | routed layout (OpenROAD, sky130hd) |
| decimator routing, DRC and antenna violations | 0 | 0 | | routed layout |

The whole runs and the model, per corner:

| Corner | Count | Model count | Count, test mode | Supply current | Current from vref | Vo1 range | Trim (model) | Ratio error after trim (model) |
|---|---|---|---|---|---|---|---|---|
| tt | 115 | 115 | 128 | 301.7 uA | 8.9 uA | 0.59 to 1.18 V | 0.016 %FS | -0.004 %FS |
| ss_cold | 116 | 115 | 128 | 200.1 uA | 8.9 uA | 0.53 to 1.05 V | 0.019 %FS | -0.007 %FS |
| ss_hot | 115 | 115 | 128 | 305.5 uA | 8.9 uA | 0.50 to 1.09 V | 0.019 %FS | -0.046 %FS |
| ff_hot | 115 | 115 | 128 | 484.0 uA | 9.0 uA | 0.57 to 1.40 V | 0.016 %FS | -0.041 %FS |

The trim is read from the model's equal pair at 1.8 V and 27 C of each process corner and applied at the corner's
own supply and temperature. The kit's MIM mismatch gives the equal pair's ratio a 3 sigma spread of 0.010 %FS,
which the trim carries into every reading. Over the model's grid of ratios and sensor sums Vo1 stays within
vcmo +-0.5 V except for 11 cycles of the 4.1 million at ff_hot (low MIM corner, Vo1 up to 1.48 V). The model's
pattern checks are listed in signoff/pending where they miss, with what was tried (doc/design_notes.rst, Model).

In test mode vref supplies 2.7 to 3.5 uA. Vo1 stays within vcmo +-0.5 V at every corner. The loop crossover of the
first integrator is 3.5 to 5.2 MHz and that of the second 2.8 to 4.6 MHz. The clock generator's own rows (gaps
of 17.9 ns or more between the phases, early phases 3.3 ns or more ahead, registers clocked 4.0 ns or more before
phase 1) are met at every corner.

The drawn core (integ1, with the OTA as a subcell) is 180 by 170.7 um (30,721 um2, integ1.area_um2), and the OTA
alone 85.0 by 37.6 um (3,196 um2). Both pass DRC in KLayout and Magic and LVS in netgen (signoff/integ1.toml,
signoff/ota_ab.toml, SIGNOFF PASS each).

![first integrator layout](doc/integ1_layout.png)

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. signoff/moorc.toml ends in SIGNOFF OPEN,
because two of the model's own pattern checks miss at one corner each. `signoff/pending` lists every row and part
that is not met, with its reason and best figure.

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
| `make core` | draws the OTA and the first integrator (`build/layout/*.gds`), extracts them with Magic and merges the fingers of each extracted device (`build/extracted/*.merged.spice`) |
| `make typ` | the whole modulator at tt, sensor ratio 0.45 |
| `make corners` | every bench at every corner, without mismatch |
| `make mc` | the first-integrator charge bench over 20 fixed-seed mismatch samples at tt, and integ1_pattern over the same 20 seeds (printed, not a row) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make model` | the real-number model at every corner: its characterisation decks, the ratio grid through the decimator under Verilator, and its check against integ1_pattern on the transistors (doc/model.rst) |
| `make logic` | the sinc2 decimator's bench around the model under Verilator, its reset test in Icarus, and the stock OpenROAD flow on sky130hd with the timing of the routed block at the slow and fast libraries |
| `make testmode` | test mode with the equal and the gain pair at tt, the model's test-mode words, and doc/tester_procedure.md from them |
| `make datasheet` | doc/datasheet.md and its plots from the last `signoff run signoff/moorc.toml` (run first if there is none) |
| `make test` | pytest, then `signoff run` on signoff/ota_ab.toml, signoff/integ1.toml and signoff/moorc.toml |

The drawn core is judged twice. signoff/integ1.toml and signoff/ota_ab.toml (kind analog) run DRC in KLayout and
Magic, LVS in netgen, the capacitance extraction and each cell's stability row on its extraction. In
signoff/moorc.toml both cells carry their layouts, so every bench there simulates the extractions.

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block (leaves `ota_ab`, `bias`, `comparator`, `clockgen`, `testcaps`; the drawn core `integ1`; levels `integ2`, `moorc`) |
| `layout/` | klayout.db scripts of the OTA (`ota_ab.py`) and the core (`integ1.py`), and `picture.py`, which draws doc/integ1_layout.png |
| `tb/` | ngspice testbenches, one for each row, `tb/char/` for the model's characterisation, and `crossings.toml` for `make crossings` |
| `model/` | the real-number model of the loop (`moorc_model.sv`) and its top with the decimator (`model_top.sv`) |
| `rtl/`, `verif/` | the sinc2 decimator, its self-checking bench around the model and its reset test |
| `flow/` | the OpenROAD flow script of the decimator, its configuration, constraints and timing script |
| `moorc/` | Python measurements (count, currents, Vo1 range, decision errors, ratio error, trim, model parameters), the bench commands of the modulator, the model and the decimator, the generators of the tester procedure and the datasheet, and the finger merge of extracted netlists |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | `moorc.toml`, `integ1.toml`, `ota_ab.toml`, the copies of the locked limits, and the pending list |
| `doc/` | datasheet, tester procedure, model description, design review, design notes with the CI cost table, crossings, plots and the layout picture |
