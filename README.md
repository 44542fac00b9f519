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

RESULTS_TABLE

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
