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
| `ota1` | 172.9 x 321.1 um | 121 MOSFETs (8 dummies), 5 MiM | `doc/ota1_layout.png` |
| `caparray` | 435.1 x 292.4 um | 1194 MiM units and 340 dummies | `doc/caparray_layout.png` |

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

Every figure below comes from the sign-off run of commit ae4b287 (the
command `signoff run signoff/mash.toml`, all corners, 8 cores). All are on
the schematic netlists with estimated wire loads: the core is not drawn
yet, so no figure is from an extracted layout. Figures from the behavioural
model and the logic do not exist yet; those rows stand in `signoff/pending`.
ngspice devices are silent in transient, so the transistor SNDR is
quantisation and distortion alone.

| row | figure | limit | where | status |
|---|---|---|---|---|
| sine_typical | 67.7 dB | >= 60 dB | tt | met |
| gain | -0.027% (worst of -0.027 to -0.003%) | +-0.5% | ss_hot | met |
| offset | 3.78 mV (worst of 6 mismatch samples, -3.52 to 3.78) | +-6 mV | tt | met |
| power_fast | 3.43 mW | <= 4 mW | tt | met |
| power_economy | 0.964 mW | <= 1.3 mW | tt | met |
| ota1_gain | 62.5 dB (62.5 to 71.5, both modes) | >= 60 dB | ff_hot, eco | met |
| ota1_settling | 50.5 ns (32.1 to 50.5) | <= 45 ns | ss_cold | missed, pending |
| cap_ratio | 0.067% (8 mismatch samples) | +-0.5% | tt | met |
| ota1_stability | 81.7 deg | >= 60 deg | ff_hot, eco | met |
| ota1_cm_stability | 81.1 deg | >= 45 deg | ss_cold, eco | met |
| ota2_stability | 89.1 deg | >= 60 deg | ff_hot, eco | met |
| ota2_cm_stability | 78.2 deg | >= 45 deg | ss_hot | met |
| bias_startup | 0 us (settled before the supply reached 90%, both modes) | <= 10 us | all | met |
| sndr_fast, sndr_economy, model_agreement | not run | | | model not built |
| logic_* | not run | | | logic not built |

The project's own rows:

| row | figure | limit | where | status |
|---|---|---|---|---|
| fb_trio_match | 0.044% | +-0.05% | tt, 8 samples | met |
| fb_s1_match | -0.044% | +-0.3% | tt, 8 samples | met |
| dac2_i2_match | -0.077% | +-0.3% | tt, 8 samples | met |
| ota2_ph1_settling | 0.095% | <= 0.1% | ss_cold | met |
| switch_ron | 238 ohm | <= 1000 ohm | ss_cold | met |
| reset_common_mode | 40.7 mV (38.6 mV in the cycles before the reset) | <= 50 mV | ss_cold | met |
| reset_empties_v1, _v2 | 0.49 mV, 0.002 mV | <= 5 mV | ss_cold | met |
| economy_conversion | 0.002% FS | +-0.3% FS | tt | met |

One whole-circuit clock cycle costs 8.7 s of CPU at tt (the sine record,
4916 s for 564 cycles, with eight simulations sharing eight cores), about
three times the plan's estimate. The sign-off run took 85 minutes, and CI
took about as long. The sine record alone runs 82 minutes, so CI cannot
come down to its 30-minute aim without a cheaper simulation of the clock
generator and comparators, and nothing was cut to reach it.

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
(`caparray`, `mash`, `ota1`), prints the pending list and ends with a line
`N passed, N failed`.
