* Stage-2 switches, h path, quantiser-2 adders and both DACs
.subckt stage2 vdd vss inp inn vcm vcmi vrefp vrefn s2p s2n v1p v1n v2p v2n
+ x2p_t x2p_b x2n_t x2n_b cvp_t cvp_b cvn_t cvn_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b hp_t hp_b hn_t hn_b
+ ph1 ph1d ph1db ph2 ph2b ph2l ph2w d1p d1pb d1n d1nb d1z l1p l1pb l1n l1nb l1z
+ dap dapb dan danb daz dbp dbpb dbn dbnb dbz rst
+ q2ap q2an q2bp q2bn q2cp q2cn q2dp q2dn

* Signs as in stage 1: a bottom plate on the positive side feeds the
* negative summing node s2n. The quantiser-2 adders share the bottom
* plates of C_v2 (v1) and C_h (v2); their x - y1 plates have their own.

* Every stage-2 charge reaches C_I2 in the DAC-2 window (dac2 high), so OTA2
* takes one step a cycle. A charge given before DAC 2 closes sends v2 towards
* 2 v2 + 3.75 v1, within 40 mV of the rail at ss_cold.

* C_x2: x in ph1, DAC-1 level in the DAC-2 window
* The top plate joins s2n for the whole of ph2, as C_dac2's does, so it is
* held while the bottom plate steps by up to 0.75 V. Left floating, it went
* below ground. The l1 selections are the y1 decoder enabled by dac2.
xx2pt1 x2p_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xx2pt2 x2p_t ph2 s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xx2nt1 x2n_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xx2nt2 x2n_t ph2 s2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xx2pb1 x2p_b ph1d inp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xx2pb2 x2p_b l1pb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xx2pb3 x2p_b l1z vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xx2pb4 x2p_b l1n vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF
xx2nb1 x2n_b ph1d inn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xx2nb2 x2n_b l1nb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xx2nb3 x2n_b l1z vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xx2nb4 x2n_b l1p vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF

* C_v2 samples v1
* Its top plate floats (0.4 to 0.65 V) from ph1's end until the DAC-2 window.
* The bottom plate holds vcm until that window ends, after the top plate has
* left s2n, so its switch charge stays out of C_I2.
xcvpt1 cvp_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 ns on 1.65 pF
xcvpt2 cvp_t ph2l s2n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 ns on 1.65 pF
xcvnt1 cvn_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 ns on 1.65 pF
xcvnt2 cvn_t ph2l s2p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 ns on 1.65 pF
xcvpb1 cvp_b ph1d v1p vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xcvpb2 cvp_b ph2w vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xcvnb1 cvn_b ph1d v1n vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF
xcvnb2 cvn_b ph2w vcm vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 240 ohm at 1.3 V, ss_cold; 0.6 ns on 2.4 pF

* C_dac2a: vcm in ph1, DAC-2 half a in ph2
xdapt1 dap_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdapt2 dap_t ph2 s2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdant1 dan_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdant2 dan_t ph2 s2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdapb1 dap_b ph1d vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdapb2 dap_b dapb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xdapb3 dap_b daz vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdapb4 dap_b dan vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF
xdanb1 dan_b ph1d vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdanb2 dan_b danb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xdanb3 dan_b daz vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdanb4 dan_b dap vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF

* C_dac2b: the same for half b
xdbpt1 dbp_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdbpt2 dbp_t ph2 s2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdbnt1 dbn_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdbnt2 dbn_t ph2 s2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 ns on 0.66 pF
xdbpb1 dbp_b ph1d vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdbpb2 dbp_b dbpb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xdbpb3 dbp_b dbz vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdbpb4 dbp_b dbn vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF
xdbnb1 dbn_b ph1d vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdbnb2 dbn_b dbnb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vsg 1.3 V, for 0.33-0.66 pF
xdbnb3 dbn_b dbz vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xdbnb4 dbn_b dbp vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Vgs 1.1 V at ss_cold, for 0.33-0.66 pF

* C_h adds +h v2 (positive feedback), timed as C_v2; its top plate floats
* down to 0.18 V
xhpt1 hp_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xhpt2 hp_t ph2l s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xhnt1 hn_t ph1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xhnt2 hn_t ph2l s2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 ns on 0.33-0.43 pF
xhpb1 hp_b ph1d v2p vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xhpb2 hp_b ph2w vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xhnb1 hn_b ph1d v2n vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF
xhnb2 hn_b ph2w vcm vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 480 ohm at 1.3 V, ss_cold; 0.3 ns on 0.66 pF

* Differential reset of C_I2
xrsti1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrsti2 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xrsti3 rstd rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrsti4 rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xrsts s2p rstd s2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the summing nodes, both near vcmi
xrsto v2p rstd v2n vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the outputs; 2 cycles are plenty

* Quantiser-2 adders, (x - y1) : v1 : v2 : threshold = 1 : 5 : 2.636 : 1 or 3
* 30, 150, 79 and 15 or 45 fF: the adders need only a few percent.

* x - y1 plates of the adders, DAC 1 in its own window, before stb2
xq2xp1 q2xp ph1d inp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 30 fF plates, 0.3 ns
xq2xp2 q2xp d1pb vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the native
xq2xp3 q2xp d1z vcm vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 30 fF plates, 0.3 ns
xq2xp4 q2xp d1n vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the native
xq2xn1 q2xn ph1d inn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 30 fF plates, 0.3 ns
xq2xn2 q2xn d1nb vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the native
xq2xn3 q2xn d1z vcm vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four 30 fF plates, 0.3 ns
xq2xn4 q2xn d1p vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the native
xta1 ta ph1d vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold plate, 15-45 fF
xta2 ta ph2b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold plate, 15-45 fF
xtb1 tb ph1db vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold plate, 15-45 fF
xtb2 tb ph2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold plate, 15-45 fF

* comparator y2_0, threshold -3/2
xcxap q2an q2xp sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcxan q2ap q2xn sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcvap q2an cvp_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xcvan q2ap cvn_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xchap q2an hp_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xchan q2ap hn_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xctap q2an tb sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593 $ 45 fF, threshold 3/2
xctan q2ap ta sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593 $ 45 fF, threshold 3/2
xrap q2an ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xran q2ap ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* comparator y2_1, threshold -1/2
xcxbp q2bn q2xp sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcxbn q2bp q2xn sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcvbp q2bn cvp_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xcvbn q2bp cvn_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xchbp q2bn hp_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xchbn q2bp hn_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xctbp q2bn tb sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589 $ 15 fF, threshold 1/2
xctbn q2bp ta sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589 $ 15 fF, threshold 1/2
xrbp q2bn ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xrbn q2bp ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* comparator y2_2, threshold +1/2
xcxcp q2cn q2xp sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcxcn q2cp q2xn sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcvcp q2cn cvp_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xcvcn q2cp cvn_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xchcp q2cn hp_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xchcn q2cp hn_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xctcp q2cn ta sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589 $ 15 fF, threshold 1/2
xctcn q2cp tb sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589 $ 15 fF, threshold 1/2
xrcp q2cn ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xrcn q2cp ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* comparator y2_3, threshold +3/2
xcxdp q2dn q2xp sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcxdn q2dp q2xn sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723 $ 30 fF, weight 1/2
xcvdp q2dn cvp_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xcvdn q2dp cvn_b sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, weight 5/2
xchdp q2dn hp_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xchdn q2dp hn_b sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138 $ 79 fF, weight p/a2 = 1.318
xctdp q2dn ta sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593 $ 45 fF, threshold 3/2
xctdn q2dp tb sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593 $ 45 fF, threshold 3/2
xrdp q2dn ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns
xrdn q2dp ph1 vcm vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adder top plate, ~0.3 pF in 40 ns

* Wire loads, estimated at 0.1 fF/um on the planned routes
cws2p s2p vss 20f
cws2n s2n vss 20f
cwv2p v2p vss 60f
cwv2n v2n vss 60f
.ends stage2
