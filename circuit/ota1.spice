* fully differential folded-cascode OTA, first integrator
.subckt ota1 vdd vss inp inn outp outn iref vcm ph1 ph2
* outp rises when inp rises above inn.
* Every bias is taken from the current into iref, so the whole cell scales with it (a quarter in economy mode).
* The input pair is NMOS and its inputs sit at vcm.

* reference diode
* 20 uA reference, 2.5 um fingers like the branches
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* bias branches
* 2.5 uA branch, same finger as the reference
xmbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* top-source bias, density of the top sources
xmbpd xbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
* gives the diode the drain voltage of the top sources
xmbpc vbp vcp xbp vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* CMFB reference: a 1/40 copy of one output branch, so vbr is the control voltage that balances the
* sinks and the output common mode settles at vcm.
* top source / 40
xmrb rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.4 l=2 ad=6.786 as=6.786 pd=47.38 ps=47.38
* half tail / 40
xmrt rfold iref vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=4 ad=1.421 as=1.421 pd=10.38 ps=10.38
* PMOS cascode / 40
xmrc vbr vcp rfold vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
* NMOS cascode / 40
xmrn vbr vcn rbot vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* fixed sink / 40, a sixth wider for the narrow device's lower current
xmrs rbot iref vss vss sky130_fd_pr__nfet_01v8 w=2.54 l=4 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
* CMFB control device / 40 in W/L. A copy at 1/10 of its width misses by 20-30 mV, so it is
* long instead, and W is trimmed so the replica balances within 7 uA of the output branch.
xmrd rbot vbr vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=8 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 2.5 uA branch
xmbn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58
* long narrow diode puts the bottom nodes near 0.35 V
xmbnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2.5 uA branch, same finger as the reference
xmbc vcp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* weak LVT diode leaves about 0.25 V across the top sources
xmbcd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds vbr against the refresh kicks
xcdec vbr vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* tail and input pair
* 400 uA, a copy of the reference diode at its density
xmtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=390 l=4 nf=13 ad=113.1 as=113.1 pd=787.54 ps=787.54
* LVT NMOS at vcm: 288 um2 gives 0.32 mV of threshold mismatch a device, and W/L = 450 keeps it
* near weak inversion (gm/Id of 17 at ss_hot). L=0.8 rather than 0.5 for 1.5 dB of gain.
xmin1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.8 nf=12 ad=104.4 as=104.4 pd=726.96 ps=726.96
xmin2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.8 nf=12 ad=104.4 as=104.4 pd=726.96 ps=726.96

* top sources
* 390 uA, half the tail plus one output branch of about the same. Wide, so they keep 0.15 V
* above saturation at ss_hot, where they set the gain.
xmtop1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=936 l=2 nf=12 ad=271.44 as=271.44 pd=1878.96 ps=1878.96
xmtop2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=936 l=2 nf=12 ad=271.44 as=271.44 pd=1878.96 ps=1878.96

* cascodes
* LVT so the cascode fits under the top sources at ss_cold, wide for the same reason as the tops
xmcp1 outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=1 nf=12 ad=62.64 as=62.64 pd=438.96 ps=438.96
xmcp2 outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=1 nf=12 ad=62.64 as=62.64 pd=438.96 ps=438.96
* L=1 for output resistance
xmcn1 outn vcn botn vss sky130_fd_pr__nfet_01v8 w=58 l=1 nf=2 ad=16.82 as=16.82 pd=117.16 ps=117.16
xmcn2 outp vcn botp vss sky130_fd_pr__nfet_01v8 w=58 l=1 nf=2 ad=16.82 as=16.82 pd=117.16 ps=117.16

* bottom sinks
* 87 uA fixed, L=4 keeps the sinks' share of the offset small
xmsink1 botn iref vss vss sky130_fd_pr__nfet_01v8 w=87 l=4 nf=4 ad=25.23 as=25.23 pd=176.32 ps=176.32
xmsink2 botp iref vss vss sky130_fd_pr__nfet_01v8 w=87 l=4 nf=4 ad=25.23 as=25.23 pd=176.32 ps=176.32
* CMFB-controlled part of the sink, near the fixed sink's density so it stays out of triode at ss_hot
xmcm1 botn cmfb vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 nf=2 ad=12.76 as=12.76 pd=89.16 ps=89.16
xmcm2 botp cmfb vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 nf=2 ad=12.76 as=12.76 pd=89.16 ps=89.16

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
