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

The quantiser-2 adders share bottom plates with C_x2, C_v2 and C_h, which
already make exactly the moves the adders need. The x plate of C_x2 goes to
the DAC-1 level once y1 is valid, so quantiser 2 sees x - y1 without a
separate subtraction.

## Timing

The clock generator derives every phase from `clk` through a delay line.

| after `clk` rises (fast mode) | event |
|---|---|
| about 10 ns | ph1 starts: top plates at vcmi, bottom plates on the signals |
| 50 ns (`clk` falls) | ph1 top plates open |
| about 51 ns | ph1d bottom plates open |
| about 53 ns | ph2 starts: bottom plates to vcm and the threshold steps |
| about 54 ns | stb1: quantiser 1 decides |
| about 55 to 56 ns | dac1: DAC-1 switches close |
| about 58 to 59 ns | stb2: quantiser 2 decides |
| about 61 ns | dac2: DAC-2 switches close |
| about 107 ns | ph2 ends: top plates leave the summing nodes |
| about 108 ns | dac1 and dac2 end, so the DAC switches open last |
| about 110 ns | ph1 and ph1d start again |

C_fbe samples v2 in even cycles and gives it in the ph2 of the next cycle,
C_fbo the same in odd cycles. The even/odd state for ph2 is captured when
`clk` falls, because ph2 straddles the next rising edge.

## Switches

Every switch that sees 0.5 to 1.3 V is a native `nfet_03v3_nvt` with its gate
at vdd, which conducts over the whole range at ss_cold and 1.62 V (240 ohm
at most for W = 20, L = 0.5, from `switch_ron`). Top-plate switches sit near
vcmi (about 0.5 V) and are plain `nfet_01v8`. DAC switches to vrefp are PMOS
and those to vrefn NMOS.

The DAC decoder (`dacdrv`) turns a thermometer pair into three exclusive
selections, each switched only by its window, so the codes settle before any
DAC switch moves. DAC 2 is two such three-level halves, (y2_1, y2_2) and
(y2_0, y2_3).

## Reset and power-up

`rst` shorts the two summing nodes of each integrator together and the two
outputs together, so each integrating capacitor keeps its vcm - vcmi. The
switched-capacitor CMFB of the OTAs has no DC path, so after power-up (and
after ngspice's operating point) the output common modes need about 15 cycles
to converge. The benches hold `rst` for the first 20 cycles and start their
records after that.

## Simulation accuracy

With ngspice's default reltol of 1e-3 every time point may leave up to a
millivolt on the integrators. In a stage-1 run with forced codes this added
0.5 mV rms per cycle to v1, which the loop treats as input noise, about 4 mV
rms input-referred. The configuration therefore runs every simulation at
reltol = 3e-4 and trtol = 12, which left 0.05 mV in the same run.
