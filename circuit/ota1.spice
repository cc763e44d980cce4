* fully differential folded-cascode OTA, first integrator
.subckt ota1 vdd vss inp inn outp outn iref vcm ph1 ph2
* outp rises when inp rises above inn.
* Every bias is taken from the current into iref, so the whole cell scales with it (a quarter in economy mode).

* reference diode
* 20 uA reference, 2.5 um fingers like the branches
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* bias branches
* 2.5 uA branch, same finger as the reference
xmbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* top-source bias, density of the top sources
xmbpd xbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gives the diode the drain voltage of the top sources
xmbpc vbp vcp xbp vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* 2.5 uA branch, same finger as the reference
xmbt vbt iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail bias, density of the tail
xmbtd vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* CMFB reference: a 1/40 copy of the folding node, so vbr is the control voltage that balances the
* sinks and the output common mode settles at vcm.
* half tail / 40
xmrt rfold vbt vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=3 ad=2.755 as=2.755 pd=19.58 ps=19.58
* one output branch / 40
xmrb rtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=3 ad=3.306 as=3.306 pd=23.38 ps=23.38
* keeps the copy at the drain voltage of the top sources
xmrc vbr vcp rtop vdd sky130_fd_pr__pfet_01v8_lvt w=2.75 l=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
* folding cascode / 40
xmrn vbr vcn rfold vss sky130_fd_pr__nfet_01v8 w=1.12 l=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* fixed sink / 40
xmrs rfold iref vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.595 as=1.595 pd=11.58 ps=11.58
* CMFB control device / 40 in W/L. Near 1/10 of its width misses the 21 um device by 20-30 mV,
* so it is long instead, and W is trimmed so the common mode sits within 11 mV of vcm in both modes.
xmrd rfold vbr vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=8 ad=1.204 as=1.204 pd=8.88 ps=8.88
* 2.5 uA branch
xmbn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* long narrow diode puts the folding nodes near 0.35 V
xmbnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2.5 uA branch, same finger as the reference
xmbc vcp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* weak LVT diode leaves about 0.25 V across the top sources
xmbcd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds vbr against the refresh kicks
xcdec vbr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* tail and input pair
* about 310 uA, L=3 holds the ratio to its diode, trimmed to pay for the CMFB reference
xmtail tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=988 l=3 nf=13 ad=286.52 as=286.52 pd=1983.54 ps=1983.54
* LVT for tail headroom at ss_cold, 1200 um2 for sigma(Vos) near 0.45 mV
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=10 ad=290.0 as=290.0 pd=2005.8 ps=2005.8
* LVT for tail headroom at ss_cold, 1200 um2 for sigma(Vos) near 0.45 mV
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.2 nf=10 ad=290.0 as=290.0 pd=2005.8 ps=2005.8

* folding sinks
* L=4 keeps the sinks' share of the offset small
xmsink1 foldn iref vss vss sky130_fd_pr__nfet_01v8 w=286 l=4 nf=8 ad=82.94 as=82.94 pd=576.64 ps=576.64
* L=4 keeps the sinks' share of the offset small
xmsink2 foldp iref vss vss sky130_fd_pr__nfet_01v8 w=286 l=4 nf=8 ad=82.94 as=82.94 pd=576.64 ps=576.64
* CMFB-controlled part of the sink, small gate load on cmfb
xmcm1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=2 ad=15.66 as=15.66 pd=109.16 ps=109.16
* CMFB-controlled part of the sink, small gate load on cmfb
xmcm2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=2 ad=15.66 as=15.66 pd=109.16 ps=109.16

* cascodes
* L=1 for output resistance
xmcn1 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=58 l=1 nf=2 ad=16.82 as=16.82 pd=117.16 ps=117.16
* L=1 for output resistance
xmcn2 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=58 l=1 nf=2 ad=16.82 as=16.82 pd=117.16 ps=117.16
* LVT so the cascode fits under the top sources at ss_cold
xmcp1 outn vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1 nf=4 ad=41.76 as=41.76 pd=290.32 ps=290.32
* LVT so the cascode fits under the top sources at ss_cold
xmcp2 outp vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1 nf=4 ad=41.76 as=41.76 pd=290.32 ps=290.32

* top sources
* 158 uA, just over half the tail so slewing is symmetric, L=3 for offset
xmtop1 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=592 l=3 nf=8 ad=171.68 as=171.68 pd=1188.64 ps=1188.64
* 158 uA, just over half the tail so slewing is symmetric, L=3 for offset
xmtop2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=592 l=3 nf=8 ad=171.68 as=171.68 pd=1188.64 ps=1188.64

* common-mode feedback
* The refresh caps join the outputs in ph1 and are reset between vcm and vbr in ph2,
* so the integrating phase sees only cc1 and cc2.
* sensing caps
xcc1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* sensing caps
xcc2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* refresh caps
xcs1 sa1 sb1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* refresh caps
xcs2 sa2 sb2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* native refresh switches, conduct at mid-rail in every corner
xms1a outp ph1 sa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2a outn ph1 sa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1a vcm ph2 sa1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2a vcm ph2 sa2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Control-side switches are thin-oxide LVT. Natives leak at 125 C and cut the CM loop gain at low
* frequency, and the standard device barely conducts at ss_cold with cmfb and vbr near 0.9 V.
xms1b cmfb ph1 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2b cmfb ph1 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1b vbr ph2 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2b vbr ph2 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The loop holds cmfb, so charge from ms1b and ms2b at the end of ph1 lands on cc1 and cc2 and
* shifts the output common mode. This dummy takes the same charge back as ph2 rises.
xmdum cmfb ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
