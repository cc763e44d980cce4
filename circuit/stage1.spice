* Stage-1 switches, feedback path, quantiser-1 adders and DAC 1
.subckt stage1 vdd vss inp inn vcm vrefp vrefn sp sn v1p v1n v2p v2n
+ s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b
+ ph1 ph1d ph1db ph2 ph2b ph1e ph1de ph1o ph1do ph2e ph2o dp dpb dn dnb dz rst
+ q1lp q1ln q1hp q1hn fb1 fb1e fb1o

* A capacitor whose bottom plate samples the positive side joins the
* negative summing node sn, and the reverse, since the OTA integrates
* charge on sn onto outp. OTA1 has an NMOS input pair, so the top plates
* rest at vcm. Every switch here sits at mid-rail or moves over 0.5 to
* 1.3 V, so they are natives, whose gate at vdd conducts over all of it at
* ss_cold.

* C_s1 top plates
xs1pt1 s1p_t ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xs1pt2 s1p_t ph2 sn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xs1nt1 s1n_t ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xs1nt2 s1n_t ph2 sp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF

* C_s1 bottom plates: input, then DAC 1 once y1 is valid
xs1pb1 s1p_b ph1d inp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xs1pb2 s1p_b dpb vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vsg 1.3 V, matches the native on 1.8 pF
xs1pb3 s1p_b dz vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xs1pb4 s1p_b dn vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs 1.1 V at ss_cold, same R as the pfet
xs1nb1 s1n_b ph1d inn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xs1nb2 s1n_b dnb vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vsg 1.3 V, matches the native on 1.8 pF
xs1nb3 s1n_b dz vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xs1nb4 s1n_b dp vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs 1.1 V at ss_cold, same R as the pfet

* C_fbp gives -v2[n] every cycle. Every feedback bottom plate moves to vcm
* with the DAC-1 window, so its charge reaches C_I1 together with DAC 1.
xfbppt1 fbpp_t ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbppt2 fbpp_t ph2 sp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbpnt1 fbpn_t ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbpnt2 fbpn_t ph2 sn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbppb1 fbpp_b ph1d v2p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbppb2 fbpp_b fb1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbpnb1 fbpn_b ph1d v2n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbpnb2 fbpn_b fb1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF

* C_fbe samples in even cycles and gives +v2[n-1] in the odd one after
xfbept1 fbep_t ph1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbept2 fbep_t ph2o sn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbent1 fben_t ph1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbent2 fben_t ph2o sp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbepb1 fbep_b ph1de v2p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbepb2 fbep_b fb1o vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbenb1 fben_b ph1de v2n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbenb2 fben_b fb1o vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF

* C_fbo, the same in odd cycles
xfbopt1 fbop_t ph1o vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbopt2 fbop_t ph2e sn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbont1 fbon_t ph1o vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbont2 fbon_t ph2e sp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 200 ohm at vcm, ss_cold; 0.5 ns on 2.4 pF
xfbopb1 fbop_b ph1do v2p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbopb2 fbop_b fb1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbonb1 fbon_b ph1do v2n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xfbonb2 fbon_b fb1e vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF

* Differential reset of C_I1
* Shorting the two summing nodes and the two outputs empties only the
* differential charge, so each C_I1 keeps its common-mode charge.
xrsti1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrsti2 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xrsti3 rstd rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrsti4 rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xrsts sp rstd sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the summing nodes, both at vcm
xrsto v1p rstd v1n vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the outputs; 2 cycles are plenty

* Quantiser-1 adders, x : v1 : threshold = 1 : 5 : 1/2
* Top plates rest at vcm in ph1 and open with it; the bottom plates then
* step to vcm and the thresholds, so each top plate moves by minus its
* weighted sum and the comparator reads it with inputs crossed.
xqxp1 qxp ph1d inp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adder x plates, 80-120 fF
xqxp2 qxp ph2 vcm vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adder x plates, 80-120 fF
xqxn1 qxn ph1d inn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adder x plates, 80-120 fF
xqxn2 qxn ph2 vcm vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adder x plates, 80-120 fF
xqvp1 qvp ph1d v1p vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adder or reset, 0.4-1 pF
xqvp2 qvp ph2 vcm vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adder or reset, 0.4-1 pF
xqvn1 qvn ph1d v1n vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adder or reset, 0.4-1 pF
xqvn2 qvn ph2 vcm vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adder or reset, 0.4-1 pF
* threshold steps: ta rises vrefn to vrefp, tb falls
xta1 ta ph1d vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold plate, 15-45 fF
xta2 ta ph2b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold plate, 15-45 fF
xtb1 tb ph1db vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold plate, 15-45 fF
xtb2 tb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold plate, 15-45 fF

* comparator y1_1, threshold +1/2
xchp q1hn qxp sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322 $ 40 fF, weight 1
xchn q1hp qxn sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322 $ 40 fF, weight 1
xcvhp q1hn qvp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, weight 5
xcvhn q1hp qvn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, weight 5
xcthp q1hn ta sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 $ 10 fF, threshold 1/2
xcthn q1hp tb sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 $ 10 fF, threshold 1/2
xrhp q1hn ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xrhn q1hp ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* comparator y1_0, threshold -1/2
xclp q1ln qxp sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322 $ 40 fF, weight 1
xcln q1lp qxn sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322 $ 40 fF, weight 1
xcvlp q1ln qvp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, weight 5
xcvln q1lp qvn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, weight 5
xctlp q1ln tb sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 $ 10 fF, threshold 1/2
xctln q1lp ta sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 $ 10 fF, threshold 1/2
xrlp q1ln ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xrln q1lp ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* Reference decoupling, about 10 pF each
xdcp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, the kicks of C_s1 move a reference by under 0.1 V
xdcn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, the kicks of C_s1 move a reference by under 0.1 V
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, the kicks of C_s1 move a reference by under 0.1 V

* Wire loads, estimated at 0.1 fF/um on the planned routes
cwsp sp vss 30f
cwsn sn vss 30f
cwv1p v1p vss 80f
cwv1n v1n vss 80f
cwv2p v2p vss 60f
cwv2n v2n vss 60f
cwinp inp vss 60f
cwinn inn vss 60f
.ends stage1
