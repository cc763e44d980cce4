# MASH 1-1 delta-sigma modulator on SKY130

This is a dual-rate switched-capacitor MASH 1-1 modulator for motor-control
current sensing, designed at transistor level on SKY130 (1.62 to 1.98 V,
-40 to 125 C). Both stages are first order. The second integrator's output
returns to the first integrator through z^-1 - z^-2, and an h path inside the
second integrator puts its pole at 1 + h = 87/44, which the coupling cancels.
The recombined output y = y1 + 2 (y2 - y2[n-1]) is third-order shaped, with one
zero at DC and a pair in the band. Fast mode runs at 10 MHz for a 312.5 kHz
band, economy mode (`eco` = 1) at 2.5 MHz for 78 kHz with the OTA currents
quartered. Both run at OSR 16 with a full scale of 0.8 V differential.

```
 inp/inn ─┬─ C_s1 ──► OTA1 + C_I1 ──── v1 ──┬─► C_v2 ──► OTA2 + C_I2 ──── v2 ─┐
          │             ▲    ▲              │             ▲    ▲   ▲         │
          │     DAC 1 ──┘    └─ C_fbp, C_fbe/C_fbo ◄──────┼────┼───┼─────────┤
          │       ▲                (-v2[n] + v2[n-1])     │    │   └── C_h ◄─┤
          ├─► adder ─► Q1 (2 comparators) ── y1 ──────────┘    └─ DAC 2      │
          │    (x, v1)          │                C_x2 (x - y1)      ▲        │
          └─────────────────────┴─► adder (x - y1, v1, v2) ─► Q2 (4) ┴─ y2 ◄──┘
```

The circuit is in `circuit/`, one SPICE subcircuit a file: `ota1` and `ota2`
(folded-cascode OTAs with switched-capacitor CMFB), `comparator` (StrongARM
with SR latch, six instances), `clockgen` (non-overlapping phases, strobes and
DAC windows from the 50% clock), `bias` (constant-gm reference with start-up,
`vcmi` buffer), `caparray` (every ratio-critical MiM capacitor in whole units),
`stage1` and `stage2` (switches, passive adders, DAC switching, differential
reset), `dacdrv` (three-level DAC decoder, four instances) and the top
`mash`. The core, `ota1` and `caparray`, is drawn by two Magic scripts in
`layout/` from the PDK's device generators (`make layout` writes the GDS to
`build/layout/`), and every whole-circuit bench simulates its extracted
netlist. How it works and why it is sized as it is: `doc/design.md`. The
behavioural model (`model/`) is real-number SystemVerilog that takes its
parameters from short block simulations at the run's corner and mismatch
sample, and the cancellation logic (`rtl/`) is synthesisable
SystemVerilog, taken through the OpenROAD flow on sky130hd by
`flow/logic_flow.tcl`. The datasheet is `doc/datasheet.md`. The review of
the plan: `doc/design_review.rst`. Failures met on the way:
`doc/failures.rst`. Crossed corners: `doc/crossed_corners.rst`. The model's
long records: `doc/records.rst`.

| drawn cell | size | devices | picture |
|---|---|---|---|
| `ota1` | 188.0 x 229.2 um | 139 MOSFETs (8 dummies), 5 MiM | `doc/ota1_layout.png` |
| `caparray` | 441.1 x 325.3 um | 1194 MiM units and 444 dummies | `doc/caparray_layout.png` |

## Ports of `mash`

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog in | ±0.8 V differential full scale around `vcm` |
| `vrefp`, `vrefn` | analog in | DAC references, 1.3 V and 0.5 V |
| `vcm` | analog in | 0.9 V common mode |
| `clk` | in | 10 MHz or 2.5 MHz, 50% duty |
| `eco` | in | 1 selects economy mode |
| `rst` | in | 1 empties both integrators of differential charge |
| `y1_0`, `y1_1` | out | quantiser 1, thermometer code, y1 = sum - 1 |
| `y2_0` to `y2_3` | out | quantiser 2, thermometer code, y2 = sum - 2 |

Codes are valid from 15 ns after `clk` falls to the next fall, and the logic
registers them on the rising edge.

## Ports of `mash_logic`

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | the modulator's clock, rising edge |
| `reset_n` | in | 1 | logic reset, active low, asserted asynchronously, released through a two-stage synchroniser |
| `y1_0`, `y1_1`, `y2_0` to `y2_3` | in | 1 each | the modulator's codes |
| `modulator_reset` | out | 1 | to `rst` of `mash`: high for 2 cycles after 12 equal y2 codes of +2 or -2 in a row, and while the logic is in reset |
| `word` | out | 17, signed | sinc3 of length 16 on y = y1 + 2 (y2 - y2[n-1]), decimated by 16, 4096 = 1 FS |
| `word_valid` | out | 1 | high for one cycle after `word` is loaded |
| `over_range` | out | 1 | loaded with `word`: the word lies beyond +-1 FS, or a reset of the loop or of the logic disturbed it |

After reset `word` and `word_valid` are 0, `over_range` is 0 and
`modulator_reset` is 1. The first code is registered on the third rising
edge after `reset_n` rises.

After `vdd` is in range, hold `reset_n` low for at least 134 cycles of a
running `clk`. The OTAs' switched-capacitor CMFB needs them to bring the
common modes back from power-up, and words before that are wrong and not
flagged by `over_range`. The figure is the fast mode's from the `power_up`
bench at ss_cold (`make power-up` on commit ebda6e4, extracted core;
economy mode needed 113 cycles); no other corner was run
(`doc/design.md`, Reset and power-up).

## Results

The figures below come from one clean-clone CI run of commit bc3f001
(`.ci/run` with an empty HOME on an 8-core machine: 85 passed, 0 failed,
35 minutes), which ran `signoff run` on `caparray`, `mash` and `ota1`. All
three end SIGNOFF PASS. Every figure in the tables equals that of the
earlier CI run of 7e9df61, whose circuits and benches were the same. The whole-circuit benches simulate the extracted
core (`ota1` and `caparray` from their layouts, with parasitic capacitance)
and every other block from its schematic netlist with junction areas and
estimated wire loads. The model's rows come from the behavioural model,
whose parameters are block simulations of the same extracted core at the
row's corner and mismatch sample. ngspice devices are silent in transient,
so the transistor SNDR is quantisation and distortion alone; the model's
SNDR includes an estimate of the noise. The datasheet, `doc/datasheet.md`,
gives every row with its source.

| row | figure | limit | where | status |
|---|---|---|---|---|
| sndr_fast | 63.9 dB (32 runs, 63.9 to 68.4), model | >= 60 dB | ss_hot, sample 8 | met |
| sndr_economy | 64.4 dB (32 runs, 64.4 to 68.3), model | >= 60 dB | ff_hot, sample 1 | met |
| sndr_fast_stretch | 66.2 dB, model | >= 66 dB | tt | met (stretch) |
| sine_typical | 67.0 dB | >= 60 dB | tt | met |
| gain | -0.089% (-0.089 to +0.089%) | +-0.5% | ss_hot, ff_hot | met |
| model_agreement | -0.076% FS (-0.076 to -0.046) | +-0.3% FS | ff_hot | met |
| offset | 4.03 mV (6 mismatch samples, -1.68 to 4.03) | +-6 mV | tt | met |
| power_fast | 3.910 mW | <= 4 mW | tt | met |
| power_economy | 1.065 mW | <= 1.3 mW | tt | met |
| ota1_gain | 62.0 dB (62.0 to 72.4, both modes) | >= 60 dB | ss_hot, fast | met |
| ota1_settling | 36.4 ns (24.2 to 36.4) | <= 45 ns | ss_hot | met |
| cap_ratio | -0.072% (8 mismatch samples) | +-0.5% | tt | met |
| ota1_stability | 71.3 deg | >= 60 deg | ss_cold, economy | met |
| ota1_cm_stability | 97.2 deg | >= 45 deg | ss_hot, economy | met |
| ota2_stability | 85.5 deg | >= 60 deg | ff_hot, fast | met |
| ota2_cm_stability | 77.2 deg | >= 45 deg | ss_hot, fast | met |
| ota2_booster_stability | 63.9 deg | >= 45 deg | tt, economy | met |
| vcmi_stability | 58.2 deg | >= 45 deg | ss_cold | met |
| bias_startup | 0 us (current within 2% before the supply reaches 90%, both modes) | <= 10 us | all | met |
| logic_bench, logic_reset | 0 mismatches, 0 unknown bits | 0 | Icarus | met |
| logic_slack_slow, logic_slack_fast | 0.85 ns, 0.195 ns | >= 0 | routed, 5% derate | met |
| logic_route | 0 violations | 0 | routed | met |

The project's own rows:

| row | figure | limit | where | status |
|---|---|---|---|---|
| bias_startup_slow | 0 us on the 1 ms ramp, both modes | <= 10 us | all | met |
| fb_trio_match | -0.039% | +-0.05% | tt, 8 samples | met |
| fb_s1_match | 0.066% | +-0.3% | tt, 8 samples | met |
| dac2_i2_match | -0.173% | +-0.3% | tt, 8 samples | met |
| v2_dac2_match | 0.068% | +-0.3% | tt, 8 samples | met |
| ota2_ph1_settling | 0.071% (0.038 to 0.071) | <= 0.1% | ss_cold | met |
| ota2_ph2_settling | 0.058% | <= 0.1% | ss_hot | met |
| v2_swing_high, v2_swing_low | 1.227 V, 0.586 V | <= 1.30 V, >= 0.45 V | ff_hot | met |
| v2_common_mode | 27.0 mV (-20.2 to 27.0) | +-40 mV | ff_hot | met |
| switch_ron | 238 ohm | <= 1000 ohm | ss_cold | met |
| reset_common_mode | 6.4 mV | <= 50 mV | ss_cold | met |
| reset_empties_v1, _v2 | 1.46 mV, 0.31 mV | <= 5 mV | ss_cold | met |
| economy_conversion | -0.001% FS | +-0.3% FS | tt | met |

Four planted faults were caught: one unit too many in C_h and C_I2's
ratio (`cap_ratio` read +1.18%), one unit missing from C_fbe+ in both the
netlist and the drawing (the model's `sndr_fast` fell to 43.2 dB), a C_s1
unit drawn over a dummy (LVS of `caparray`), and the logic's y2 difference
taken against the wrong delay (8939 mismatches in `logic_tb`). The drawn
cells pass their own configurations (DRC, LVS, extraction and their locked
row). OTA2 and the comparator are not drawn yet, so the configurations that
their locked limits are for do not exist (`signoff/pending`). Not run: mismatch in the `ota1` configuration (its note says so), the
DC-step, offset, sine and power benches at the crossed corners, and noise
in any transistor run. Outside CI, the crossed corners (`make crossed`,
schematic netlists) find OTA1's gain under 60 dB at three hot, 1.62 V
crossings and OTA2's phase-1 residual over 0.1% at five crossings; both are
listed in `signoff/pending` and described in `doc/crossed_corners.rst`.
OTA1's lowest figure, 57.2 dB at ff_hot_low_supply, is read on the
extracted OTA fed by the `bias` cell (commit d5ad77b). The model's long records (`make
records` on commit fb408e9) found no overload reset below full scale and a
peak SNDR of 71.9 dB in fast mode (`doc/records.rst`).

### Cost

CPU of each bench in the same run (ngspice's analysis time, with up to
eight simulations sharing eight cores), against the plan's targets of
about 3 s a cycle, 30 minutes for the longest run and 3 core-hours for the
sign-off run:

| bench | runs | cycles a run | CPU | per run |
|---|---|---|---|---|
| dcstep | 4 | 350 | 2751 s | 688 s |
| offset | 6 | 179 | 2049 s | 342 s |
| sine | 1 | 553 | 1766 s | 1766 s |
| power | 1 | 48 fast, 179 economy | 1059 s | 1059 s |
| ota1_settle | 4 | 34 | 597 s | 149 s |
| reset_release | 1 | 60 | 124 s | 124 s |
| model, and its planted fault | 33 and 32 | | 143 s and 131 s | about 4 s |
| every other bench, in all three configurations | | | 51 s | under 5 s |

The sign-off run took 2.41 core-hours and CI's wall time was 35 minutes,
set by the sine's 29.4 minutes. The logic flow takes about 4 minutes. The
same circuits and benches took 2.75 core-hours, with a 35-minute sine and
42 minutes of CI, in the clean-clone run of a8e1ff7, and 5.85 core-hours,
a 67-minute sine and 77 minutes in that of 7e9df61, all on 8-core machines,
so the CPU seconds of one deck vary by up to 2.4 times from run to run.
The bc3f001 run meets all three targets, but the sine meets its 30 minutes
by 34 s in that run and missed them in the two others, so the
budget still stands in `signoff/pending`. Measured on the way: KLU (41% less at identical codes),
an 8-cycle power-up from a set operating point instead of 20 cycles, one
transient for both DC levels, one settling run for both OTAs, reltol 1e-3
for the power, reset, DC-step and offset runs, and device bypass (about a
third less) in every whole-circuit deck but the settling one. The time
step stays at 0.5 ns, because 2 ns steps, which would save 37 to 45%, let
the simulator flip the comparator latches, also with the two strobe
timings tried to prevent it (`doc/failures.rst`). Not tried yet: fewer
devices and time points in the clock generator (185 of the 763
transistors), comparators and DAC decoders.

## Using it

The project needs the sign-off command `signoff`, which is installed on the
design machines with ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with
its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and
Tcl with tcllib. The datasheet's plots (`tclsh doc/plots.tcl`) need
gnuplot (Debian's `gnuplot-nox`). Only a run whose last line reads SIGNOFF PASS is signed off.
A run whose last line reads SIGNOFF OPEN has failures, every one of them
listed in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the tests of the measurement code (`meas/`) and of the model's driver (`model/`) |
| `make layout` | draws `ota1` and `caparray` into `build/layout/` |
| `make spectrum` | the model at the typical corner, block simulations included, a -6 dBFS sine in both modes: SNDR and spectra (a few minutes) |
| `make spectrum-transistors` | the whole circuit in transistors at the typical corner with the same sine, 512 samples (about an hour) |
| `make records` | the model's long records at the typical corner, outside CI (`doc/records.rst`) |
| `make signoff` | `signoff run signoff/mash.toml`, every row at every corner (needs `make layout`) |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make power-up` | the whole circuit from a dead supply at ss_cold in both modes, outside CI (about 17 minutes) |

`.ci/run` installs Tcl and tcllib where they are missing, checks for the
other tools, runs `make test` and `make layout`, then `signoff run` on
every configuration in `signoff/` (`caparray`, `mash`, `ota1`), prints the
CPU of each bench, the pending list and the wall time, and ends with a line
`N passed, N failed`.
