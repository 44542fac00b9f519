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

Every figure below comes from one `signoff run signoff/moorc.toml` of the first cut, on the schematic (no block is
drawn yet), at the four corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C). The worst corner is named. Rows that the specification states with the extracted core are met on
the schematic only, and stay open until the core is drawn.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| 256-cycle count, ratio 0.45 | 112.2 to 118.2 | 115 to 116 | all corners | schematic |
| 256-cycle count, test mode, equal pair | 125 to 131 | 128 | all corners | schematic |
| 256-cycle count, test mode, gain pair (C1 5 pF, C2 4.5 pF) | 118.3 to 124.3 | 121 to 122 | all corners | schematic |
| supply current, tt | 500 uA or less | 301.5 uA | tt | schematic |
| charge error per cycle, equal test pair, 20 mismatch samples | +-0.3 % | -0.024 to -0.010 % | tt | schematic |
| charge error left by a test-mode trim | +-0.1 % (own row) | -0.015 to -0.007 % | ss_cold | schematic |
| first OTA DC gain in its integrator | 66 dB or more | 76.0 to 80.6 dB | ff_hot | schematic |
| first integrator phase margin | 55 deg or more | 77.9 to 78.9 deg | ss_hot | schematic |
| first integrator settling, 0.05 %, 6 pF | 0.9 us or less | 0.25 to 0.56 us | ff_hot | schematic |
| second integrator phase margin | 55 deg or more | 88.8 to 90.3 deg | ff_hot | schematic |
| bias start-up from a 10 us ramp | 20 us or less | 7.0 to 10.4 us | ss_cold | schematic |
| improved CDS, o1 change seen by the floating capacitor, one against two | 2 or more (own row, 3 in theory) | 2.96 to 3.06 | ss_cold | schematic |
| ratio error after trim, model | +-0.1 %FS | not built yet | | model |
| model against transistors, count | +-2 | not built yet | | model |
| decimator bench, reset test, slack, violations | | not built yet | | RTL |

Vo1 stays between 0.45 V and 1.39 V in the whole-modulator runs, within vcmo +-0.5 V at every corner. The clock
generator's own rows (gaps of 15.6 ns or more between the phases, early phases 2.7 ns or more ahead) are met at
every corner.

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `signoff/pending` lists every row and part
that is not met or not built yet, with its reason.

## Use

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`,
and `signoff`, the sign-off command that judges the benches against the specification's limits
(`signoff help`). On a fresh machine:

    bash .ci/run          # installs what it needs, runs the tests and the whole sign-off
    make typ              # the modulator at typical, prints the 256-cycle count
    make test             # what CI runs: pytest, then signoff run signoff/moorc.toml

| Target | Runs |
|---|---|
| `make typ` | the whole modulator at tt, sensor ratio 0.45 |
| `make corners` | every bench at every corner, without mismatch |
| `make mc` | the first-integrator charge bench over 20 fixed-seed mismatch samples at tt |
| `make testmode` | test mode with the equal pair and with the gain pair at tt |
| `make test` | pytest and `signoff run signoff/moorc.toml` |

## Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block (leaves `ota_ab`, `bias`, `comparator`, `clockgen`, `testcaps`; levels `integ1`, `integ2`, `moorc`) |
| `tb/` | ngspice testbenches, one for each row |
| `moorc/` | Python measurements (count, supply current, Vo1 range) and the modulator bench command |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | `moorc.toml`, the copy of the locked limits, and the pending list |
| `doc/` | design review, design notes |
