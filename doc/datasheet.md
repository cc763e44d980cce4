# MASH 1-1 delta-sigma modulator on SKY130: datasheet

The IP digitises a differential current-shunt voltage for motor control. It
is a switched-capacitor MASH 1-1 modulator with two-path inter-stage
coupling, whose recombined output is third-order shaped (one zero at DC and
a pair in the band), followed by a digital cancellation filter and a sinc3
decimator. Fast mode runs at 10 MHz for a 312.5 kHz band and economy mode
at 2.5 MHz for 78.125 kHz with the OTA currents quartered, both at OSR 16.
The analog block (`mash`) is hard IP at transistor level, and its core
(`ota1` and `caparray`) is drawn; the logic (`mash_logic`) is synthesisable
SystemVerilog.

## Operating conditions

| quantity | value |
|---|---|
| supply `vdd` | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| full scale | 0.8 V differential (+-0.4 V on each input around `vcm`) |
| `vcm` | 0.9 V, from the system |
| `vrefp`, `vrefn` | 1.3 V and 0.5 V, from the system, each with its own decoupling |
| `clk` | 10 MHz (fast) or 2.5 MHz (economy), 50% duty |
| input source | up to 100 ohm per side |
| trim | none |

## Ports

`mash`, the analog block:

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog in | +-0.8 V differential full scale around `vcm` |
| `vrefp`, `vrefn` | analog in | DAC references |
| `vcm` | analog in | common mode |
| `clk` | in | modulator clock |
| `eco` | in | 1 selects economy mode |
| `rst` | in | 1 empties both integrators of differential charge |
| `y1_0`, `y1_1` | out | quantiser 1, thermometer code, y1 = sum - 1, valid from 15 ns after `clk` falls to the next fall |
| `y2_0` to `y2_3` | out | quantiser 2, thermometer code, y2 = sum - 2, same timing |

`mash_logic`, the cancellation filter and decimator:

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | the modulator's clock, rising edge |
| `reset_n` | in | 1 | logic reset, active low, asynchronous assertion |
| `y1_0` ... `y2_3` | in | 1 each | the modulator's codes |
| `modulator_reset` | out | 1 | to `rst`: 2 cycles after 12 equal y2 codes of +2 or -2, and while in reset |
| `word` | out | 17, signed | sinc3 of length 16, decimated by 16, 4096 = 1 FS |
| `word_valid` | out | 1 | one cycle after each word |
| `over_range` | out | 1 | word beyond +-1 FS, or disturbed by a reset |

After `vdd` is in range, hold `reset_n` low for at least 134 cycles of a
running `clk`. The OTAs' switched-capacitor CMFB needs them to bring the
common modes back from power-up, and words before that are wrong and not
flagged by `over_range`. The figure is the fast mode's at ss_cold, from the
extracted whole circuit started from a dead supply (`make power-up` on
commit ebda6e4, `rst` released 3 cycles after the supply was in range);
economy mode needed 113 cycles there. No other corner was run, nor the
recovery with `rst` held high by the logic's reset.

## Performance

Every figure below comes from one clean-clone CI run of commit bc3f001
(`signoff run signoff/mash.toml`, with the drawn cells' own
configurations), unless it names another run; the CI run of 7e9df61, on the
same circuits and benches, gave the same figures. "Extracted" means the whole
circuit or the block with `ota1` and `caparray` simulated from their
layouts with parasitic capacitance and the other blocks from their
schematics with estimated wire loads. "Model" means the behavioural model
with parameters from block simulations of the extracted core at the same
corner and mismatch sample. ngspice devices are silent in transient, so the
transistor SNDR is quantisation and distortion alone, and the model's noise
is an estimate from kT/C and `.noise` of each OTA in its integrating phase.

Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, slow passives), ss_cold
(1.62 V, -40 C, slow passives) and ff_hot (1.98 V, 125 C, fast passives).
Mismatch runs use eight fixed-seed samples at each corner they name.

### Conversion

| parameter | figure | limit | worst where | source |
|---|---|---|---|---|
| SNDR, -6 dBFS, fast mode | 63.9 dB (63.9 to 68.4) | >= 60 dB | ss_hot, sample 8 | model, 4 corners x 8 samples |
| SNDR, -6 dBFS, economy mode | 64.4 dB (64.4 to 68.3) | >= 60 dB | ff_hot, sample 1 | model, 4 corners x 8 samples |
| SNDR, -6 dBFS, fast mode, typical (stretch) | 66.2 dB | >= 66 dB | tt | model |
| SNDR, -6 dBFS, fast mode | 67.0 dB | >= 60 dB | tt | extracted, 512 samples |
| gain error, -0.5 to +0.5 FS | -0.089% (-0.089 to +0.089%) | +-0.5% | ss_hot (ff_hot +0.089%) | extracted, 4 corners |
| model minus transistors, DC step | -0.076% FS (-0.076 to -0.046) | +-0.3% FS | ff_hot | model and extracted, 4 corners |
| input-referred offset | 4.03 mV (-1.68 to 4.03) | +-6 mV | tt, sample 3 of 6 | extracted |
| peak SNDR over amplitude, up to 0 dBFS | 71.9 dB fast, 72.6 dB economy | | tt | model, `make records` on fb408e9 |
| overload resets below full scale | none | | tt, 8 samples | model, `make records` on fb408e9 |

### Power

| mode | figure | limit | where | source |
|---|---|---|---|---|
| fast | 3.910 mW | <= 4 mW | tt | extracted |
| economy | 1.065 mW | <= 1.3 mW | tt | extracted |

### Blocks

| parameter | figure | limit | worst where | source |
|---|---|---|---|---|
| OTA1 open-loop DC gain, both modes | 62.0 dB (62.0 to 72.4) | >= 60 dB | ss_hot, fast | extracted OTA |
| OTA1 settling to 0.1%, largest step | 36.4 ns (24.2 to 36.4) | <= 45 ns | ss_hot | extracted, whole circuit |
| OTA1 phase margin | 71.3 deg | >= 60 deg | ss_cold, economy | extracted OTA |
| OTA1 common-mode phase margin | 97.2 deg | >= 45 deg | ss_hot, economy | extracted OTA |
| OTA2 phase margin | 85.5 deg | >= 60 deg | ff_hot, fast | schematic |
| OTA2 common-mode phase margin | 77.2 deg | >= 45 deg | ss_hot, fast | schematic |
| OTA2 booster loops' phase margin | 63.9 deg | >= 45 deg | tt, economy | schematic |
| vcmi follower phase margin | 58.2 deg | >= 45 deg | ss_cold | schematic |
| bias start-up, 10 us ramp | 0 us | <= 10 us | every corner, both modes | schematic |
| (1+h) ratio against 1.977 | -0.072% (-0.072 to +0.009) | +-0.5% | tt, 8 samples | extracted array |

Rows of the project's own, which hold the plan's budgets:

| parameter | figure | limit | worst where | source |
|---|---|---|---|---|
| feedback trio matching | -0.039% | +-0.05% | tt, 8 samples | extracted array |
| C_fb/C_s1 against 4/3 | 0.066% | +-0.3% | tt, 8 samples | extracted array |
| C_dac2/C_I2 against 3/2 | -0.173% | +-0.3% | tt, 8 samples | extracted array |
| C_v2/C_dac2 against 5/2 | 0.068% | +-0.3% | tt, 8 samples | extracted array |
| OTA2 residual at the end of ph1 | 0.071% | <= 0.1% | ss_cold | extracted, whole circuit |
| OTA2 residual at the end of ph2 | 0.058% | <= 0.1% | ss_hot | extracted, whole circuit |
| v2 range in ph2, 0.9 FS sine | 0.586 to 1.227 V | 0.45 to 1.30 V | ff_hot | extracted, whole circuit |
| v2 common mode | 27.0 mV | +-40 mV | ff_hot | extracted, whole circuit |
| sampling switch on-resistance, 0.5 to 1.3 V | 238 ohm | <= 1000 ohm | ss_cold | schematic |
| summing-node common mode around a reset | 6.4 mV | <= 50 mV | ss_cold | extracted, whole circuit |
| v1 and v2 left after a reset | 1.46 and 0.31 mV | <= 5 mV | ss_cold | extracted, whole circuit |
| economy-mode reading at 0.3 FS minus input | -0.001% FS | +-0.3% FS | tt | extracted, whole circuit |
| bias start-up, 1 ms ramp | 0 us | <= 10 us | every corner, both modes | schematic |

The planted faults of the sign-off run were all caught: one unit too many
in C_h (cap_ratio read +1.18%), one unit missing from C_fbe+ (the model's
fast-mode SNDR fell to 43.2 dB), a C_s1 unit drawn over a dummy (LVS of the
array), and the logic's y2 difference taken against the wrong delay (8939
mismatches in the testbench).

### Logic

| parameter | figure | limit | source |
|---|---|---|---|
| testbench mismatches against its reference | 0 | 0 | Icarus, around the model |
| unknown output bits after reset | 0 | 0 | Icarus |
| worst slack, slow corner (ss, 100 C, 1.60 V, 5% derate) | 0.85 ns | >= 0 | OpenROAD, routed |
| worst slack, fast corner (ff, -40 C, 1.95 V, 5% derate) | 0.195 ns | >= 0 | OpenROAD, routed |
| router violations | 0 | 0 | OpenROAD |

The logic runs with a 100 ns clock, the fast mode's, so economy mode has
four times the slack.

### Not met or not run

These items are open and listed in `signoff/pending`:

- The crossed corners, run once outside CI (`doc/crossed_corners.rst`):
  OTA1's gain in fast mode is 57.2 dB at ff_hot_low_supply (ff, 1.62 V,
  125 C), from the extracted OTA fed by the `bias` cell (22.9 uA) with its
  output common mode servoed to vcm (commit d5ad77b), and, on the schematic
  with an ideal 20 uA reference, 58.9 dB at fs_hot and 59.9 dB at
  ff_hot_low_supply_rc_high. OTA2's phase-1 residual misses 0.1% at five
  crossings (0.546% at worst, schematic core), with v2's common mode 74 and
  60 mV from vcm at two of them.
- No row catches a wrong end-of-ph2 order of the C_v2 and C_h switches
  (finding D5 of the design review); the order was checked in the
  waveforms.
- The verification budget is not met with margin: this sign-off run took
  2.41 core-hours of ngspice analysis and 35 minutes on eight cores, the
  sine 29.4 minutes against 30, but the same circuits took 2.75 core-hours
  with a 35-minute sine in the run of a8e1ff7 and 5.85 with a 67-minute
  sine in that of 7e9df61.

Not run: the DC-step, offset, sine and power benches at the crossed
corners, mismatch in the drawn OTA's own configuration, and noise in the
transistor runs (ngspice has none in transient). The model's noise and the
SNDR figures that include it are estimates.

## Plots

The plots are made by `doc/plots.tcl` from the outputs of the CI run of
7e9df61 and of `make records` named above.

![Transistor spectrum](spectrum_transistors.png)

![Model spectra](spectrum_model.png)

![SNDR against amplitude](sndr_amplitude.png)

![DC transfer](dc_transfer.png)

![OTA1 loop gain](ota1_loop.png)

The drawn core: `ota1_layout.png` (188.0 x 229.2 um) and
`caparray_layout.png` (441.1 x 325.3 um).

![OTA1](ota1_layout.png)

![Capacitor array](caparray_layout.png)
