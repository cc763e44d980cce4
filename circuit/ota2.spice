* fully differential folded-cascode OTA with boosted NMOS cascodes, second integrator
.subckt ota2 vdd vss inp inn outp outn iref vcm ph1 ph2
* outp rises when inp rises above inn.
* Every bias but the boosters' is taken from the current into iref, so most of the cell scales with it (a quarter in economy mode).

* reference diode
* 20 uA reference, 2.5 um fingers like the branches
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* bias branches
* 2.5 uA branch, same finger as the reference
xmbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* top-source bias, density of the top sources
xmbpd xbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gives the diode the drain voltage of the top sources
xmbpc vbp vcp xbp vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmbt vbt iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail bias, sets about 630 uA in the tail
xmbtd vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=3 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
* CMFB reference: a 1/40 copy of the folding node, so vbr is the control voltage that balances the
* sinks and the output common mode settles at vcm.
* half tail / 40
xmrt vbr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=13.75 l=3 ad=3.9875 as=3.9875 pd=28.08 ps=28.08
* one output branch / 40
xmrb vbr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed sink / 40
xmrs vbr iref vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=4 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
* CMFB control device / 40
xmrd vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xmbn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* clamp level, low enough that the follower stays off at ff_hot
xmbnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* booster reference, density of the booster loads
xmbb vbb vbb vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=4 ad=21.75 as=21.75 pd=150.6 ps=150.6
* about 100 kohm, more current at ff_hot where the native Vth is lowest
xrbb vbb vss vss sky130_fd_pr__res_high_po w=0.5 l=150
xmbc vcp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* LVT diode leaves about 0.25-0.38 V across the top sources
xmbcd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* holds vbr against the refresh kicks
xcdec vbr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* tail and input pair
* about 630 uA in two equal parts, L=3 holds the ratio to its diode
xmtaila tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=550 l=3 nf=55 ad=159.5 as=159.5 pd=1131.9 ps=1131.9
xmtailb tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=550 l=3 nf=55 ad=159.5 as=159.5 pd=1131.9 ps=1131.9
* The pair runs near weak inversion for gm/Id: about 4.4 mS at ss_hot with 0.68 pF of Cgg.
* Its Cgg lowers the ph1 feedback factor, and 960 um settled worse in ph1 than 640 um.
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=64 ad=185.6 as=185.6 pd=1317.1 ps=1317.1
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.35 nf=64 ad=185.6 as=185.6 pd=1317.1 ps=1317.1

* folding sinks
* fixed part of the sink, about half of its current
xmsink1 foldn iref vss vss sky130_fd_pr__nfet_01v8 w=230 l=4 nf=92 ad=66.7 as=66.7 pd=513.4 ps=513.4
* fixed part of the sink, about half of its current
xmsink2 foldp iref vss vss sky130_fd_pr__nfet_01v8 w=230 l=4 nf=92 ad=66.7 as=66.7 pd=513.4 ps=513.4
* CMFB-controlled part of the sink
xmcm1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=57 l=1 nf=3 ad=16.53 as=16.53 pd=115.7 ps=115.7
* CMFB-controlled part of the sink
xmcm2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=57 l=1 nf=3 ad=16.53 as=16.53 pd=115.7 ps=115.7

* cascodes
* short L, the booster supplies the gain
xmcn1 outn gn1 foldn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
* short L, the booster supplies the gain
xmcn2 outp gn2 foldp vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
* LVT, L=0.5 keeps vdsat low for the 1.2 V output
xmcp1 outn vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9
* LVT, L=0.5 keeps vdsat low for the 1.2 V output
xmcp2 outp vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9

* cascode boosters
* A native common-source stage holds each folding node near its own Vgs.
* Its load current is set by a resistor and is the same in both modes, because at a quartered current the native
* Vgs falls to 0.1 V at ff_hot and the sinks leave saturation. Low native Vth and high current at ff_hot cancel,
* so the folding nodes sit at 0.30-0.36 V at every corner.
* The followers catch a booster output that the slewing pair has pulled down, so the cascode recovers in a few ns.
* native, sets the folding node
xmga1 gn1 foldn vss vss sky130_fd_pr__nfet_03v3_nvt w=1.2 l=0.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* native, sets the folding node
xmga2 gn2 foldp vss vss sky130_fd_pr__nfet_03v3_nvt w=1.2 l=0.8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* booster load, about 20 uA at tt
xmgl1 gn1 vbb vdd vdd sky130_fd_pr__pfet_01v8 w=230 l=4 ad=66.7 as=66.7 pd=460.6 ps=460.6
* booster load, about 20 uA at tt
xmgl2 gn2 vbb vdd vdd sky130_fd_pr__pfet_01v8 w=230 l=4 ad=66.7 as=66.7 pd=460.6 ps=460.6
* clamp follower, off in normal operation
xmgc1 vdd vcn gn1 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgc2 vdd vcn gn2 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top sources
* about 136 uA per side in two parts, slews the 5.5 pF load in ph1
xmtop1a topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=4 nf=40 ad=139.2 as=139.2 pd=983.2 ps=983.2
xmtop1b topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=4 nf=40 ad=139.2 as=139.2 pd=983.2 ps=983.2
* about 136 uA per side in two parts, slews the 5.5 pF load in ph1
xmtop2a topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=4 nf=40 ad=139.2 as=139.2 pd=983.2 ps=983.2
xmtop2b topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=4 nf=40 ad=139.2 as=139.2 pd=983.2 ps=983.2

* common-mode feedback
* The refresh caps join the outputs in ph1 and are reset between vcm and vbr in ph2,
* so the integrating phase sees only cc1 and cc2.
* sensing caps
xcc1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* refresh caps
xcs1 sa1 sb1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs2 sa2 sb2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* native refresh switches, conduct at mid-rail in every corner
xms1a outp ph1 sa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2a outn ph1 sa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1a vcm ph2 sa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2a vcm ph2 sa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Thin-oxide switches on the control side leak far less than natives at 125 C. They are LVT
* because cmfb and vbr sit near 0.78 V, where a standard-threshold switch barely conducted at
* ss_cold, so the refresh stalled and v2's common mode rose by up to 150 mV with the signal.
xms1b cmfb ph1 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2b cmfb ph1 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1b vbr ph2 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2b vbr ph2 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The loop holds cmfb, so charge from ms1b and ms2b at the end of ph1 lands on cc1 and cc2 and
* lifts the output common mode by about 12 mV at ff_hot. This dummy takes the same charge back as ph2 rises.
xmdum cmfb ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2
