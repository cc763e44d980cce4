# How the modulator works

This note walks through the circuit as built, block by block, for a colleague
who has the plan in mind. Loop quantities are in units of full scale
(FS = 0.8 V differential).

## Loop and coefficients

Both stages are delaying switched-capacitor integrators. Stage 1 samples the
input on C_s1 in ph1 and moves its bottom plate to the DAC-1 level in ph2, so
v1 integrates a1 (x - y1) with a1 = C_s1/C_I1 = 18/90. In the same ph2 it
takes -v2[n] from C_fbp and +v2[n-1] from whichever of C_fbe and C_fbo sampled
v2 a cycle earlier, which is the coupling -(a1/(d a2)) (v2[n] - v2[n-1]) with
C_fb/C_I1 = 24/90.

Stage 2 integrates d (x - y1) on C_x2, (d/a1) v1 on C_v2, h v2 on C_h and
-a2 y2 on the two halves of C_dac2, against C_I2 = 44 U2. Its pole sits at
(C_I2 + C_h)/C_I2 = 87/44 = 1.977273, 0.018% from 1 + h.

| capacitor | units | ratio it sets |
|---|---|---|
| C_s1 | 18 U1 | a1 = C_s1/C_I1 = 1/5 |
| C_fbp, C_fbe, C_fbo | 24 U1 each | C_fb/C_I1 = 4/15 |
| C_I1 | 90 U1 | |
| C_x2 | 33 U2 | a2 d = 3/4 |
| C_v2 | 165 U2 | a2 d/a1 = 15/4 |
| C_dac2a, C_dac2b | 66 U2 each | a2 = 3/2 per level |
| C_h | 43 U2 | h = 43/44 |
| C_I2 | 44 U2 | |

U1 is one `cap_mim_m3_1` of 6.921 um square (100 fF) and U2 one of 2.086 um
square (10 fF). Every unit is its own instance, so each draws its own
mismatch and the ratios come out exactly in whole units, edge terms
included.

The sign of each branch is set by which summing node its top plate joins. A
capacitor whose bottom plate follows the positive side joins the negative
summing node, because the OTA integrates charge on that node onto its
positive output. C_fbp and C_dac2 are wired the other way round to subtract.

## Quantisers and adders

Quantiser 1 compares q1 = x + 5 v1 against +-1/2, quantiser 2 compares
q2 = (x - y1)/2 + 5/2 v1 + 1.318 v2 against +-1/2 and +-3/2. Each comparator
has its own passive adder, whose top plates sit at vcm in ph1 while the
bottom plates follow the signals. At the end of ph1 the top plates open, and
at the start of ph2 the bottom plates step to vcm and the threshold plates
step by 0.8 V, so each top plate moves by minus its weighted sum. The
comparator reads the two top plates with its inputs crossed.

The quantiser-2 adders share the bottom plates of C_v2 (v1) and C_h (v2),
which already make the moves the adders need. Their x capacitors have a
bottom node of their own (q2xp, q2xn) that samples x in ph1d and takes the
DAC-1 level in the dac1 window, so quantiser 2 sees x - y1 before it is
strobed.

## Timing

The clock generator derives every phase from `clk` through a delay line.

| after `clk` rises (fast mode, tt) | event |
|---|---|
| about 10 ns | ph1 starts: top plates at vcm (stage 1) or vcmi (stage 2), bottom plates on the signals |
| 50 ns (`clk` falls) | ph1 top plates open |
| about 51 ns | ph1d bottom plates open |
| about 53 ns | ph2 and ph2w start: top plates of stage 1, C_x2 and C_dac2 join the summing nodes, threshold plates step |
| about 54 ns | stb1: quantiser 1 decides |
| about 55 ns | dac1 (with fb1, fb1e, fb1o): DAC 1 and the feedback bottom plates move, so all of stage 1's charge arrives together |
| about 58 ns | stb2: quantiser 2 decides |
| about 60 ns | dac2, then ph2l: DAC 2, C_x2's DAC-1 level, and the top plates of C_v2 and C_h |
| about 107 ns | ph2 and ph2l end: top plates leave the summing nodes |
| about 108 ns | dac1, dac2, ph2w and both strobes end, so bottom-plate switches open last |
| about 110 ns | ph1 and ph1d start again |

C_fbe samples v2 in even cycles and gives it in the ph2 of the next cycle,
C_fbo the same in odd cycles. The even/odd state for ph2 is captured when
`clk` falls, because ph2 straddles the next rising edge.

Stage 2 takes every charge in the DAC-2 window. Before that, C_v2 and C_h
gave their charge at the start of ph2 and DAC 2 about 13 ns later, so OTA2
first headed for about 2 v2 + 3.75 v1 and came within 40 mV of the supply
at ss_cold with a 0.9 FS input. Now the top plates of C_v2 and C_h close
on ph2l (from dac2 to the end of ph2), their bottom plates sit on vcm for
ph2w (from ph2 to the end of dac2), and C_x2's bottom plate takes its DAC-1
level from a second y1 decoder enabled by dac2. C_x2's top plate stays on
the summing node for the whole of ph2, so it never floats while its bottom
plate moves. On the schematic v2's sides now stay within 0.62 to 1.26 V at
every corner, and with the extracted array within 0.60 to 1.22 V (see
Second OTA for the common mode).

## Switches

Every switch that sees 0.5 to 1.3 V is a native `nfet_03v3_nvt` with its gate
at vdd, which conducts over the whole range at ss_cold and 1.62 V (240 ohm
at most for W = 20, L = 0.5, from `switch_ron`). The stage-1 top plates rest
at vcm, because OTA1 has an NMOS input pair, so their switches are natives
of the same size. The stage-2 top plates sit near vcmi (about 0.5 V) and
their switches are plain `nfet_01v8`. DAC switches to vrefp are PMOS and
those to vrefn NMOS.

The DAC decoder (`dacdrv`) turns a thermometer pair into three exclusive
selections, each switched only by its window, so the codes settle before any
DAC switch moves. DAC 2 is two such three-level halves, (y2_1, y2_2) and
(y2_0, y2_3).

## Reset and power-up

`rst` shorts the two summing nodes of each integrator together and the two
outputs together, so each integrating capacitor keeps its common-mode
charge (none for C_I1, vcm - vcmi for C_I2). The
switched-capacitor CMFB of the OTAs has no DC path: its sensing capacitors
start with whatever charge they hold, and each refresh corrects a part of
it, so the common modes come back only while `clk` runs. ngspice's
operating point leaves the control nodes floating and the outputs near a
rail, and from there the common modes took 15 to 20 cycles. The sign-off
benches therefore start the operating point at the typical steady state (an
`.ic` on the CMFB control nodes, the OTA outputs and the summing nodes),
which brings that down to about three cycles at every corner, hold `rst`
for the first 8 cycles and start their records after that. `bias_start`
shows the start-up of the bias cell alone, on a 10 us and a 1 ms ramp.

From a dead supply the whole circuit takes far longer. `power_up` (`make
power-up`, outside CI, run on commit ebda6e4 at ss_cold with the extracted
core) ramps the supply, the references and a 0.25 FS DC input from 0 V in
0.2 us with no initial condition, runs `clk` from the start and releases
`rst` 3 cycles after the supply is in range. In fast mode v2's common mode
lies more than 0.7 V below vcm (near ground) from cycle 6 to 70, and as it
comes up v1's falls as far from cycle 65 to 85. v1's common mode stays
within 50 mV of its final value from cycle 105, v2's from cycle 134, and
every sinc3 word (length 16) lies within 1% FS of the input from cycle
132. In economy mode
the same counts are 102, 113 and 108 cycles. After `vdd` is in range, hold
`reset_n` low for at least 134 cycles of a running `clk`. The OTAs'
switched-capacitor CMFB needs them to bring the common modes back from
power-up, and words before that are wrong and not flagged by `over_range`.
Only ss_cold was run, and the run releases `rst` after 3 cycles, whereas
the logic holds `rst` high while `reset_n` is low; the recovery with `rst`
held was not run.

## Simulation accuracy

With ngspice's default reltol of 1e-3 every time point may leave up to a
millivolt on the integrators. In a stage-1 run with forced codes this added
0.5 mV rms per cycle to v1, which the loop treats as input noise, about 4 mV
rms input-referred, too much for the sine. The configuration therefore runs
at reltol = 3e-4 and trtol = 12, and the benches whose figure is an average
set 1e-3 in their own control section: `power`, `reset_release`, `dcstep`
and `offset`. A DC reading averages that error over more than a hundred
samples. On the extracted core at ss_hot the DC step read -0.034% at 1e-3
against -0.003% at 3e-4. The sine keeps 3e-4.

Every whole-circuit deck but the power deck holds its time step to 0.5 ns.
With 2 ns, one step could straddle the end of ph2, and the integrator then
landed a comparator's latch in its other state: at the end of ph2 this
opened the DAC switches together with the top plates, and a few times a
nanosecond earlier, which gave C_I1 a wrong DAC-1 level and read as a gain
error of +0.85% at ff_hot and -0.98% at ss_hot at reltol 1e-3. The DC
benches win some of that CPU back with the looser tolerance and device
bypass. The power deck keeps 2 ns, because 0.5 ns would force 800 points
into every 400 ns economy cycle, and uses ngspice's default trtol of 7,
which made the flips rare but not absent, for an average and a DC reading
with a wide limit. Two strobe timings that would have allowed 2 ns steps
everywhere still let the latches flip (`doc/failures.rst`). Every
transient deck uses KLU as its linear solver.

## First OTA

OTA1 is a folded cascode with an NMOS input pair (`nfet_01v8_lvt`,
360/0.8 um a side) whose inputs sit at vcm. The tail is an NMOS copy of the
reference diode (about 400 uA at tt), the PMOS top sources at the folding
nodes carry half the tail plus one output branch (about 390 uA each), and
the output branches go through LVT PMOS and NMOS cascodes to NMOS sinks, of
which a fixed part (87/4 um) copies the reference and the rest (44/2 um) is
the CMFB control device. The CMFB reference is a 1/40 copy of one output
branch, and the switched-capacitor CMFB around it is unchanged. The cell
draws the same fast-mode current as the PMOS-input cut (818 uA at tt in an
operating point of the cell alone).

The settling row decides the pair. At the slow corners the largest step
settles in three parts: the DAC-1 window opens 4 to 5 ns into ph2, the
summing nodes kick by about 0.3 V and the pair slews, and the rest is a
linear tail with the time constant C_L/(beta gm). The first cut had an LVT
PMOS pair, because its inputs had to sit at vcmi (0.45 to 0.57 V), and its
offset needed 1000/1.2 um a side (13.9 mV um for the threshold, against
5.5 mV um for the LVT NMOS). Its 3.3 pF took beta from 0.6 to 0.48, and the
tail constant was 5.1 ns at ss_hot. The NMOS pair has a quarter of the
gate area and less threshold mismatch (0.32 against 0.40 mV a device), it
runs near weak inversion (gm/Id of 17 at ss_hot and 24 at ss_cold), and
the tail constant is 3.1 ns. The stage-1 top plates moved from vcmi to
vcm with it, so no new reference was needed, and the tail still has 0.29 V
at ss_cold.

| corner | schematic core | extracted core |
|---|---|---|
| ss_hot | 31.0 ns | 36.4 ns |
| ss_cold | 21.2 ns | 25.8 ns |
| tt | | 25.7 ns |
| ff_hot | | 24.2 ns |

The table gives the largest step's settling to 0.1% (runs
`run_ota1c/n8_sch_CORNER` and, with the second drawing of the array,
`run_ota1c/m_ext_CORNER` of branch ota1c). The clean-clone CI run of
commit b457324 read the same four extracted figures (36.4 ns at ss_hot).
The PMOS-input cut took 45.6 and 40.6 ns at ss_hot and ss_cold on the
schematic core in the same bench (`run_ota1c/base_sch_CORNER`).

Because the folding nodes are now PMOS, the upper half of each output
branch sets the gain. At ss_hot and 1.62 V the top sources and the PMOS
cascodes have only 0.15 V above their saturation voltage, so both were
widened (936/2 and 216/1 um), the CMFB device runs at about the density of
the fixed sink instead of near triode, and the pair is 0.8 um long, which
brings the gain at ss_hot in fast mode from 58.6 dB to 62.0 dB on the
extracted OTA (`run_ota1c/ota1_signoff2`).

Gain boosting of the NMOS cascodes was tried on the PMOS-input cut, as in OTA2.
It gave 74 to 85 dB but slowed the largest step by 1.5 ns, because the
booster recovered slowly after the pair slewed, so it is not used.

## Second OTA

OTA2 is a folded cascode like OTA1, with gain boosters on its NMOS
cascodes, because a feedback factor of 0.1 in ph2 needs more than 66 dB to
hold the stage-2 pole. Its LVT PMOS pair is 640 um wide at L = 0.35 um and
runs near weak inversion, which gives 4.4 mS at ss_hot for 0.68 pF of gate
capacitance, and the tail carries about 630 uA at tt in two equal halves.
With the extracted array the 160 um pair of the first cut left 0.73% of v2
unsettled at the end of ph2 at ss_hot; the wider pair leaves 0.044%.

The switched-capacitor CMFB refreshes its two 0.2 pF capacitors between
vcm and vbr in ph2 and joins them to the outputs in ph1. On the control side
(cmfb and vbr, near 0.78 V) the switches are LVT, as in OTA1. With
standard-threshold devices there they barely conducted at ss_cold, so the
refresh capacitors never shared their charge, and v2's common mode drifted
up with the signal to 148 mV, taking its upper side to 1.34 V. It now stays
within 16 mV of vcm at ss_cold and 29 mV at ff_hot.

In ph1 OTA2 holds v2 while the C_h bottom plates and the adders load its
outputs, and v2 must return to the value it held. The second summing nodes
float from the end of ph2 to the end of ph1, while the other stage-2 plates
step around them: the floating top plates of C_h and C_v2 move when ph2w
falls and go to vcmi in ph1, and the bottom plates take v1 and v2. Any
coupling from those plates that is not the same for s2p and s2n stays in v2
as an error. The first drawing of the array had three (27.5 fF from
the C_h top bus to s2n alone, 27 fF from the C_h bottom bus to v2p alone,
and C_v2 rows beside C_I2 whose bottom plates coupled v1 to one node each),
and they left 0.32 to 0.36% of v2 at ss_cold and ff_hot. The array now
shields the C_I2 buses and fences the C_I2 rows with dummy rows, and the
residual is at most 0.079% (ss_cold). The rest is OTA2's own tail at the end
of ph1.

## Behavioural model

`model/mash_model.sv` runs the loop once a clock period in real numbers.
At each fall of `clk` it reads x, forms q1 = x + v1/a1 and
q2 = d (q1 - y1) + p v2/a2 with the adders' nominal weights, decides both
quantisers against their thresholds plus their comparators' offsets, and
updates the integrators with the plan's equations:

    v1[n+1] = v1[n] + a1 (x - y1) - c_fbp v2[n] + c_fbe|c_fbo v2[n-1]
    v2[n+1] = v2[n] + h v2[n] + b_x2 (x - y1) + b_v2 v1[n] - b_dac2a ya - b_dac2b yb

Each coefficient is the charge that `capratio` measures for one capacitor
over that of its integrating capacitor, on the extracted array with the
sample's mismatch, averaged over the two sides. y2 is the sum of the two
DAC-2 halves ya and yb, so a mismatch between the halves shows as it does
in the circuit. The non-ideal parts enter as follows.

| parameter | enters the loop as | block run |
|---|---|---|
| OTA gain A, feedback factor beta | v <- pole v + gain (transfer), with gain = 1/(1 + 1/(A beta)) and pole = (1 + 1/A) gain | `ota1_offset`, `ota2_gain` (A), `noise` (beta) |
| settling residuals | each update delivers (1 - r) of its step; the capacitors that sample v2 see (1 - r) v2 | `settle1`, `settle2` |
| comparator offsets | added to each threshold, over the quantiser's unit at the comparator (103 mV and 135 mV, from the adder capacitors) | `cmpoffset` |
| input offset | OTA1's offset times (C_s1 + C_fbp + C_fbe)/C_s1, added to x | `ota1_offset` |
| noise | a seeded Gaussian a cycle on x (kT/C of C_s1, C_fbp and C_fbe in ph1, and OTA1's noise across C_I1 over a1) and on v2 (kT/C of C_x2 and C_v2, and OTA2's noise across C_I2) | `noise` |

Every block deck lies in `model/decks/` and runs through the run's own
header and netlist, so the model sees the corner, the sample and the
extracted core that the rows name. Economy mode takes its own gains,
residuals and noise from the same decks with the references quartered.
The noise is an estimate: ngspice has no periodic noise analysis, so the
decks integrate `.noise` of each OTA in its integrating phase, and the
kT/C terms are computed from the measured capacitors at the corner's
temperature.

The model bench (`model`) characterises the blocks, writes both modes'
parameters, runs the model on a -6 dBFS sine in bin 57 of 4096 after 96
settling cycles, and reads the SNDR over bins 2 to 128 with a Hann window.
A run at one corner and sample takes about 25 s, of which the block
simulations are 3 to 8 s of ngspice analysis. `dcstep` runs the same block
decks on its own and feeds the noiseless model the transistors' step, so
`model_error_pct_fs` compares two readings of the same record.

The long records run outside CI (`make records`, `doc/records.rst`): SNDR
against amplitude to 0 dBFS at three frequencies, a DC sweep to 0.98 FS
with the offsets of eight mismatch samples, overloads of 1.2 and 1.5 FS
with recovery through the reset, and the economy-mode DC step.

## Cancellation logic

The logic in `rtl/` (`mash_logic` with its sinc3 decimator, overload
detector and reset synchroniser) registers the six code bits on the rising
edge of `clk`, where they have been valid since 15 ns after the previous
fall, and forms y = y1 + 2 (y2 - y2[n-1]) in five signed bits. A sinc3 of
length 16 (integrators at the input rate, differentiators after the
decimation by 16) gives a 17-bit word in which 4096 is 1 FS, so a DC input
of 0.5 FS reads 2048. The integrators wrap in two's complement, which the
differentiators undo.

The overload detector counts equal y2 codes of +2 or -2. After 12 in a row
it raises `modulator_reset`, which drives the modulator's `rst`, for exactly
two cycles, and the codes registered during the pulse are not counted, so
the count starts again after it. Only inputs beyond full scale do this,
because the second integrator's own pole at 1.977 takes any state beyond
the quantiser's reach away. `over_range` is loaded with each word and is
high when the word lies beyond +-1 FS, or when `modulator_reset` was high at
any of the 48 edges before the word was loaded. The sinc3 spans 46 samples,
so the flag covers every word that a reset or the logic's own reset
disturbed.

`reset_n` asserts asynchronously, so every output is known without a
running clock, and releases through a two-stage synchroniser. While it is
low `modulator_reset` is high, so the loop starts empty. The first code is
registered on the third rising edge with `reset_n` high.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | modulator clock, 10 MHz or 2.5 MHz, rising edge |
| `reset_n` | in | 1 | logic reset, active low, asynchronous assertion |
| `y1_0`, `y1_1`, `y2_0` to `y2_3` | in | 1 each | the modulator's codes |
| `modulator_reset` | out | 1 | to the modulator's `rst` |
| `word` | out | 17, signed | sinc3 output, 4096 = 1 FS |
| `word_valid` | out | 1 | high for one cycle after `word` is loaded, every 16 cycles |
| `over_range` | out | 1 | loaded with `word`, see above |

The testbench `bench/logic_tb.sv` drives the modulator model with DC
levels, a sine and overloads of both signs, feeds the model's codes to the
logic and the logic's `modulator_reset` back to the model, and checks every
word, flag and reset pulse against a reference that it computes itself
from the same codes. `flow/logic_flow.tcl` takes the RTL through the
OpenROAD flow scripts on sky130hd with a 100 ns clock and both Liberty
corners, with a 5% derate.
