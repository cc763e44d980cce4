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
reset), `dacdrv` (three-level DAC decoder, three instances) and the top
`mash`. How it works and why it is sized as it is: `doc/design.md`. The
review of the plan: `doc/design_review.rst`. Failures met on the way:
`doc/failures.rst`.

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

RESULTS_TABLE

## Using it

The project needs the sign-off command `signoff`, which is installed on the
design machines with ngspice, the SKY130 PDK under `$PDK_ROOT`, and Tcl with
tcllib. Only a run whose last line reads SIGNOFF PASS is signed off. A run
whose last line reads SIGNOFF OPEN has failures, every one of them listed in
`signoff/pending` with its reason.

| command | what it does |
|---|---|
| `make test` | the tests of the measurement code (`meas/`) |
| `make spectrum` | the whole circuit at the typical corner with a -6 dBFS sine, printing its SNDR |
| `make signoff` | `signoff run signoff/mash.toml`, every row at every corner |

`.ci/run` installs Tcl and tcllib where they are missing, runs `make test`
and `signoff run` on every configuration in `signoff/`, prints the pending
list and ends with a line `N passed, N failed`.
