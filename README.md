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
review of the plan: `doc/design_review.rst`. Failures met on the way:
`doc/failures.rst`. Crossed corners: `doc/crossed_corners.rst`.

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

## Results

The figures below come from one clean-clone CI run of commit bac37e1
(`.ci/run` with an empty HOME on an 8-core machine), which ran `signoff run`
on `caparray`, `mash` and `ota1`, except where a row names another run. The
whole-circuit benches simulate the extracted core (`ota1` and `caparray`
from their layouts, with parasitic capacitance) and every other block from
its schematic netlist with junction areas and estimated wire loads. The
behavioural model and the logic are not built yet, so their rows
(`sndr_fast`, `sndr_economy`, `model_agreement`, `logic_*`) stand in
`signoff/pending`, as does every row below that is not met. ngspice devices
are silent in transient, so the transistor SNDR is quantisation and
distortion alone.

Two benches differ from that run. Its power bench, then held to 0.5 ns
steps, was stopped after 63 minutes, because its 400 ns economy cycles took
too long for CI; the power rows below come from a separate run of the
committed power deck (2 ns steps, trtol 7) with the sign-off's own ngspice
start-up file on the same extracted netlists (commit 451d10f). In it four
comparator latches flipped at the end of ph2 in the 179 economy cycles and
one in the 48 fast ones, the simulator fault that `doc/failures.rst`
describes. The sine below was run at
0.5 ns; the committed sine deck keeps 2 ns to stay inside CI's time, as it
was before this round (see Cost).

Not run: the whole CI on the final commit. It differs from bac37e1 in the
power deck (the separate run above), the sine deck's 2 ns step, whose
SNDR on this round's circuit has not been measured, the pending list and
the documents.

The second drawing of the capacitor array (commit 3b6a96e) changed the rows
marked "separate run": `ota1_settle` was run at the four corners and
`capratio` with 8 samples at tt, both on that drawing, and `signoff run
signoff/caparray.toml` passed on it. The other whole-circuit benches
(`dcstep`, `offset`, `sine`, `power`, `reset_release`) have not been run on
it yet.

| row | figure | limit | where | status |
|---|---|---|---|---|
| sine_typical | 65.0 dB (with the time step held to 0.5 ns) | >= 60 dB | tt | met |
| gain | -0.067% (all corners -0.067 to -0.031%) | +-0.5% | ff_hot | met |
| offset | 3.64 mV (6 mismatch samples, -2.71 to 3.64) | +-6 mV | tt | met |
| power_fast | 3.895 mW (separate run) | <= 4 mW | tt | met |
| power_economy | 1.067 mW (separate run) | <= 1.3 mW | tt | met |
| ota1_gain | 65.1 dB (65.1 to 72.4, both modes) | >= 60 dB | ss_hot, fast | met |
| ota1_settling | 52.3 ns (41.9 to 52.3; 50.4 at ss_cold; separate runs of 3b6a96e) | <= 45 ns | ss_hot | missed, pending |
| cap_ratio | -0.072% (8 mismatch samples, separate run of 3b6a96e) | +-0.5% | tt | met |
| ota1_stability | 78.3 deg | >= 60 deg | ff_hot, economy | met |
| ota1_cm_stability | 94.4 deg | >= 45 deg | tt, economy | met |
| ota2_stability | 85.5 deg | >= 60 deg | ff_hot, fast | met |
| ota2_cm_stability | 77.2 deg | >= 45 deg | ss_hot, fast | met |
| ota2_booster_stability | 63.9 deg | >= 45 deg | tt, economy | met |
| vcmi_stability | 58.2 deg | >= 45 deg | ss_cold | met |
| bias_startup | 0 us (current within 2% before the supply reaches 90%, both modes) | <= 10 us | all | met |

The project's own rows:

| row | figure | limit | where | status |
|---|---|---|---|---|
| bias_startup_slow | 0 us on the 1 ms ramp, both modes | <= 10 us | all | met |
| fb_trio_match | -0.039% (separate run of 3b6a96e) | +-0.05% | tt, 8 samples | met |
| fb_s1_match | 0.066% (separate run of 3b6a96e) | +-0.3% | tt, 8 samples | met |
| dac2_i2_match | -0.17% (separate run of 3b6a96e) | +-0.3% | tt, 8 samples | met |
| v2_dac2_match | 0.068% (separate run of 3b6a96e) | +-0.3% | tt, 8 samples | met |
| ota2_ph1_settling | 0.079% (0.034 to 0.079, separate runs of 3b6a96e) | <= 0.1% | ss_cold | met |
| ota2_ph2_settling | 0.073% (separate runs of 3b6a96e) | <= 0.1% | ss_hot | met |
| v2_swing_high, v2_swing_low | 1.238 V, 0.574 V (separate runs of 3b6a96e) | <= 1.30 V, >= 0.45 V | ss_hot, ss_cold | met |
| v2_common_mode | 28.3 mV (-20.1 to 28.3, separate runs of 3b6a96e) | +-40 mV | ff_hot | met |
| switch_ron | 238 ohm | <= 1000 ohm | ss_cold | met |
| reset_common_mode | 16.7 mV | <= 50 mV | ss_cold | met |
| reset_empties_v1, _v2 | 1.00 mV, 0.47 mV | <= 5 mV | ss_cold | met |
| economy_conversion | 0.005% FS (separate run) | +-0.3% FS | tt | met |

The drawn cells pass their own configurations: `ota1` (DRC, LVS,
extraction, `ota1_gain` on the extracted OTA alone) and `caparray` (DRC,
LVS, extraction, `cap_ratio`, and the planted layout fault caught by LVS).

### First OTA after that run

OTA1 was changed after the runs above to an LVT NMOS input pair at vcm (see
`doc/design.md`), so the rows it touches were rerun on their own with the
extracted core. The settling runs (`m_ext_CORNER`) use the second drawing
of the array; the offset and reset runs (`n8_ext_*`) still used the first.
The runs are folders of `run_ota1c/` on branch ota1c.

| row | figure | limit | where | status | run |
|---|---|---|---|---|---|
| ota1_settling | 36.4 ns (24.2 to 36.4) | <= 45 ns | ss_hot | met | `m_ext_CORNER` |
| offset | 4.03 mV (6 mismatch samples, -1.81 to 4.03) | +-6 mV | tt | met | `n8_ext_offset` |
| ota1_gain | 62.0 dB (62.0 to 72.4, both modes) | >= 60 dB | ss_hot, fast | met | `ota1_signoff2` |
| ota1_stability | 71.3 deg | >= 60 deg | ss_cold, economy | met | `ota1_signoff2` |
| ota1_cm_stability | 97.2 deg | >= 45 deg | ss_hot, economy | met | `ota1_signoff2` |
| vcmi_stability | 58.2 deg | >= 45 deg | ss_cold | met | `vcmi_ac_CORNER` |
| ota2_ph1_settling | 0.071% (0.040 to 0.071) | <= 0.1% | ss_cold | met | `m_ext_CORNER` |
| ota2_ph2_settling | 0.058% | <= 0.1% | ss_hot | met | `m_ext_CORNER` |
| v2_swing_high, v2_swing_low | 1.227 V, 0.586 V | <= 1.30 V, >= 0.45 V | ff_hot | met | `m_ext_CORNER` |
| v2_common_mode | 27.0 mV (-20.2 to 27.0) | +-40 mV | ff_hot | met | `m_ext_CORNER` |
| reset_common_mode | 17.4 mV | <= 50 mV | ss_cold | met | `n8_ext_reset_ss_cold` |
| reset_empties_v1, _v2 | 1.34 mV, 0.27 mV | <= 5 mV | ss_cold | met | `n8_ext_reset_ss_cold` |

Not rerun with the new OTA1: sine, dcstep, power (the cell's fast-mode
current in its operating point is unchanged at 818 uA at tt), economy
conversion and the crossed corners.

### Cost

CPU of each whole-circuit bench in the same run (ngspice's analysis time,
with eight simulations sharing eight cores), against the plan's targets of
about 3 s a cycle, 30 minutes for the longest run and 3 core-hours for the
sign-off run:

| bench | runs | CPU | per run |
|---|---|---|---|
| dcstep | 4 | 9697 s | 2527 s |
| offset | 6 | 7579 s | 1333 s |
| sine | 1 | 6308 s | 6308 s |
| ota1_settle | 4 | 1609 s | 422 s |
| reset_release | 1 | 409 s | 409 s |
| power (separate run, machine less loaded) | 1 | 2116 s | 2116 s |
| every other bench, in all three configurations | 61 | 45 s | under 5 s |

The sign-off run therefore still takes about 7 core-hours, and CI's wall
time was 108 minutes, set by the sine, which took 105 minutes at 0.5 ns.
The committed sine deck keeps 2 ns, at which the same record took 4077 s
in the clean-clone CI run of commit d15491b, whose wall time was 70
minutes. Both targets are missed, and on a 2-core machine the sign-off run
would not finish inside CI's 120 minutes.
What was tried, each measured: KLU (41% less at identical codes), an
8-cycle power-up from a set operating point instead of 20 cycles, one
transient for both DC levels, one settling run for both OTAs, reltol 1e-3
for the power, reset, DC-step and offset runs, and fewer fingers in the
drawn OTA1. The DC-step and offset decks now also hold their time step to
0.5 ns, which costs about as much as the looser tolerance saves, because
the 2 ns steps let the simulator flip the comparator latches (see
`doc/failures.rst`). Not tried yet: fewer devices and time points in the
clock generator, comparators and DAC decoders, and a shorter sine record
on transistors with the long spectra on the model.

## Using it

The project needs the sign-off command `signoff`, which is installed on the
design machines with ngspice, Magic, the SKY130 PDK under `$PDK_ROOT`, and
Tcl with tcllib. Only a run whose last line reads SIGNOFF PASS is signed off.
A run whose last line reads SIGNOFF OPEN has failures, every one of them
listed in `signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the tests of the measurement code (`meas/`) |
| `make layout` | draws `ota1` and `caparray` into `build/layout/` |
| `make spectrum` | the whole circuit at the typical corner with a -6 dBFS sine, printing its SNDR |
| `make signoff` | `signoff run signoff/mash.toml`, every row at every corner (needs `make layout`) |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |

`.ci/run` installs Tcl and tcllib where they are missing, runs `make test`
and `make layout`, then `signoff run` on every configuration in `signoff/`
(`caparray`, `mash`, `ota1`), prints the CPU of each bench, the pending
list and the wall time, and ends with a line `N passed, N failed`.
