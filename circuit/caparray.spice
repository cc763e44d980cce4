* Ratio-critical MiM capacitors of both stages
.subckt caparray s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b i1p_t i1p_b i1n_t i1n_b x2p_t x2p_b
+ x2n_t x2n_b v2p_t v2p_b v2n_t v2n_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b hp_t hp_b hn_t hn_b i2p_t i2p_b i2n_t i2n_b vss

* Every capacitor is whole units, each unit its own instance so that it
* draws its own mismatch. Pin _t is the top plate (capm), which goes to a
* summing node or comparator input; _b is the bottom plate (metal3).
* vss holds the dummy units and the shields of the drawn array.

* C_s1, 18 U1 per side
xs1p0 s1p_t s1p_b mim_u1x6
xs1p1 s1p_t s1p_b mim_u1x6
xs1p2 s1p_t s1p_b mim_u1x6
xs1n0 s1n_t s1n_b mim_u1x6
xs1n1 s1n_t s1n_b mim_u1x6
xs1n2 s1n_t s1n_b mim_u1x6

* C_fbp, 24 U1 per side
xfbpp0 fbpp_t fbpp_b mim_u1x6
xfbpp1 fbpp_t fbpp_b mim_u1x6
xfbpp2 fbpp_t fbpp_b mim_u1x6
xfbpp3 fbpp_t fbpp_b mim_u1x6
xfbpn0 fbpn_t fbpn_b mim_u1x6
xfbpn1 fbpn_t fbpn_b mim_u1x6
xfbpn2 fbpn_t fbpn_b mim_u1x6
xfbpn3 fbpn_t fbpn_b mim_u1x6

* C_fbe, 24 U1 per side
xfbep0 fbep_t fbep_b mim_u1x6
xfbep1 fbep_t fbep_b mim_u1x6
xfbep2 fbep_t fbep_b mim_u1x6
xfbep3 fbep_t fbep_b mim_u1x6
xfben0 fben_t fben_b mim_u1x6
xfben1 fben_t fben_b mim_u1x6
xfben2 fben_t fben_b mim_u1x6
xfben3 fben_t fben_b mim_u1x6

* C_fbo, 24 U1 per side
xfbop0 fbop_t fbop_b mim_u1x6
xfbop1 fbop_t fbop_b mim_u1x6
xfbop2 fbop_t fbop_b mim_u1x6
xfbop3 fbop_t fbop_b mim_u1x6
xfbon0 fbon_t fbon_b mim_u1x6
xfbon1 fbon_t fbon_b mim_u1x6
xfbon2 fbon_t fbon_b mim_u1x6
xfbon3 fbon_t fbon_b mim_u1x6

* C_I1, 90 U1 per side
xi1p0 i1p_t i1p_b mim_u1x6
xi1p1 i1p_t i1p_b mim_u1x6
xi1p2 i1p_t i1p_b mim_u1x6
xi1p3 i1p_t i1p_b mim_u1x6
xi1p4 i1p_t i1p_b mim_u1x6
xi1p5 i1p_t i1p_b mim_u1x6
xi1p6 i1p_t i1p_b mim_u1x6
xi1p7 i1p_t i1p_b mim_u1x6
xi1p8 i1p_t i1p_b mim_u1x6
xi1p9 i1p_t i1p_b mim_u1x6
xi1p10 i1p_t i1p_b mim_u1x6
xi1p11 i1p_t i1p_b mim_u1x6
xi1p12 i1p_t i1p_b mim_u1x6
xi1p13 i1p_t i1p_b mim_u1x6
xi1p14 i1p_t i1p_b mim_u1x6
xi1n0 i1n_t i1n_b mim_u1x6
xi1n1 i1n_t i1n_b mim_u1x6
xi1n2 i1n_t i1n_b mim_u1x6
xi1n3 i1n_t i1n_b mim_u1x6
xi1n4 i1n_t i1n_b mim_u1x6
xi1n5 i1n_t i1n_b mim_u1x6
xi1n6 i1n_t i1n_b mim_u1x6
xi1n7 i1n_t i1n_b mim_u1x6
xi1n8 i1n_t i1n_b mim_u1x6
xi1n9 i1n_t i1n_b mim_u1x6
xi1n10 i1n_t i1n_b mim_u1x6
xi1n11 i1n_t i1n_b mim_u1x6
xi1n12 i1n_t i1n_b mim_u1x6
xi1n13 i1n_t i1n_b mim_u1x6
xi1n14 i1n_t i1n_b mim_u1x6

* C_x2, 33 U2 per side
xx2p0 x2p_t x2p_b mim_u2x11
xx2p1 x2p_t x2p_b mim_u2x11
xx2p2 x2p_t x2p_b mim_u2x11
xx2n0 x2n_t x2n_b mim_u2x11
xx2n1 x2n_t x2n_b mim_u2x11
xx2n2 x2n_t x2n_b mim_u2x11

* C_v2, 165 U2 per side
xv2p0 v2p_t v2p_b mim_u2x11
xv2p1 v2p_t v2p_b mim_u2x11
xv2p2 v2p_t v2p_b mim_u2x11
xv2p3 v2p_t v2p_b mim_u2x11
xv2p4 v2p_t v2p_b mim_u2x11
xv2p5 v2p_t v2p_b mim_u2x11
xv2p6 v2p_t v2p_b mim_u2x11
xv2p7 v2p_t v2p_b mim_u2x11
xv2p8 v2p_t v2p_b mim_u2x11
xv2p9 v2p_t v2p_b mim_u2x11
xv2p10 v2p_t v2p_b mim_u2x11
xv2p11 v2p_t v2p_b mim_u2x11
xv2p12 v2p_t v2p_b mim_u2x11
xv2p13 v2p_t v2p_b mim_u2x11
xv2p14 v2p_t v2p_b mim_u2x11
xv2n0 v2n_t v2n_b mim_u2x11
xv2n1 v2n_t v2n_b mim_u2x11
xv2n2 v2n_t v2n_b mim_u2x11
xv2n3 v2n_t v2n_b mim_u2x11
xv2n4 v2n_t v2n_b mim_u2x11
xv2n5 v2n_t v2n_b mim_u2x11
xv2n6 v2n_t v2n_b mim_u2x11
xv2n7 v2n_t v2n_b mim_u2x11
xv2n8 v2n_t v2n_b mim_u2x11
xv2n9 v2n_t v2n_b mim_u2x11
xv2n10 v2n_t v2n_b mim_u2x11
xv2n11 v2n_t v2n_b mim_u2x11
xv2n12 v2n_t v2n_b mim_u2x11
xv2n13 v2n_t v2n_b mim_u2x11
xv2n14 v2n_t v2n_b mim_u2x11

* C_dac2a, 66 U2 per side
xdap0 dap_t dap_b mim_u2x11
xdap1 dap_t dap_b mim_u2x11
xdap2 dap_t dap_b mim_u2x11
xdap3 dap_t dap_b mim_u2x11
xdap4 dap_t dap_b mim_u2x11
xdap5 dap_t dap_b mim_u2x11
xdan0 dan_t dan_b mim_u2x11
xdan1 dan_t dan_b mim_u2x11
xdan2 dan_t dan_b mim_u2x11
xdan3 dan_t dan_b mim_u2x11
xdan4 dan_t dan_b mim_u2x11
xdan5 dan_t dan_b mim_u2x11

* C_dac2b, 66 U2 per side
xdbp0 dbp_t dbp_b mim_u2x11
xdbp1 dbp_t dbp_b mim_u2x11
xdbp2 dbp_t dbp_b mim_u2x11
xdbp3 dbp_t dbp_b mim_u2x11
xdbp4 dbp_t dbp_b mim_u2x11
xdbp5 dbp_t dbp_b mim_u2x11
xdbn0 dbn_t dbn_b mim_u2x11
xdbn1 dbn_t dbn_b mim_u2x11
xdbn2 dbn_t dbn_b mim_u2x11
xdbn3 dbn_t dbn_b mim_u2x11
xdbn4 dbn_t dbn_b mim_u2x11
xdbn5 dbn_t dbn_b mim_u2x11

* C_h, 43 U2 per side
xhp0 hp_t hp_b mim_u2x11
xhp1 hp_t hp_b mim_u2x11
xhp2 hp_t hp_b mim_u2x11
xhpu0 hp_t hp_b mim_u2
xhpu1 hp_t hp_b mim_u2
xhpu2 hp_t hp_b mim_u2
xhpu3 hp_t hp_b mim_u2
xhpu4 hp_t hp_b mim_u2
xhpu5 hp_t hp_b mim_u2
xhpu6 hp_t hp_b mim_u2
xhpu7 hp_t hp_b mim_u2
xhpu8 hp_t hp_b mim_u2
xhpu9 hp_t hp_b mim_u2
xhn0 hn_t hn_b mim_u2x11
xhn1 hn_t hn_b mim_u2x11
xhn2 hn_t hn_b mim_u2x11
xhnu0 hn_t hn_b mim_u2
xhnu1 hn_t hn_b mim_u2
xhnu2 hn_t hn_b mim_u2
xhnu3 hn_t hn_b mim_u2
xhnu4 hn_t hn_b mim_u2
xhnu5 hn_t hn_b mim_u2
xhnu6 hn_t hn_b mim_u2
xhnu7 hn_t hn_b mim_u2
xhnu8 hn_t hn_b mim_u2
xhnu9 hn_t hn_b mim_u2

* C_I2, 44 U2 per side
xi2p0 i2p_t i2p_b mim_u2x11
xi2p1 i2p_t i2p_b mim_u2x11
xi2p2 i2p_t i2p_b mim_u2x11
xi2p3 i2p_t i2p_b mim_u2x11
xi2n0 i2n_t i2n_b mim_u2x11
xi2n1 i2n_t i2n_b mim_u2x11
xi2n2 i2n_t i2n_b mim_u2x11
xi2n3 i2n_t i2n_b mim_u2x11


* Dummies of the drawn array, both plates on vss: 160 U1 around and between
* the stage-1 groups, 284 U2 around stage 2, above and below every pair of
* C_I2 rows and in its two short C_h rows
xdu1_0 vss vss mim_u1x6
xdu1_1 vss vss mim_u1x6
xdu1_2 vss vss mim_u1x6
xdu1_3 vss vss mim_u1x6
xdu1_4 vss vss mim_u1x6
xdu1_5 vss vss mim_u1x6
xdu1_6 vss vss mim_u1x6
xdu1_7 vss vss mim_u1x6
xdu1_8 vss vss mim_u1x6
xdu1_9 vss vss mim_u1x6
xdu1_10 vss vss mim_u1x6
xdu1_11 vss vss mim_u1x6
xdu1_12 vss vss mim_u1x6
xdu1_13 vss vss mim_u1x6
xdu1_14 vss vss mim_u1x6
xdu1_15 vss vss mim_u1x6
xdu1_16 vss vss mim_u1x6
xdu1_17 vss vss mim_u1x6
xdu1_18 vss vss mim_u1x6
xdu1_19 vss vss mim_u1x6
xdu1_20 vss vss mim_u1x6
xdu1_21 vss vss mim_u1x6
xdu1_22 vss vss mim_u1x6
xdu1_23 vss vss mim_u1x6
xdu1_24 vss vss mim_u1x6
xdu1_25 vss vss mim_u1x6
xdu1u0 vss vss mim_u1
xdu1u1 vss vss mim_u1
xdu1u2 vss vss mim_u1
xdu1u3 vss vss mim_u1
xdu2_0 vss vss mim_u2x11
xdu2_1 vss vss mim_u2x11
xdu2_2 vss vss mim_u2x11
xdu2_3 vss vss mim_u2x11
xdu2_4 vss vss mim_u2x11
xdu2_5 vss vss mim_u2x11
xdu2_6 vss vss mim_u2x11
xdu2_7 vss vss mim_u2x11
xdu2_8 vss vss mim_u2x11
xdu2_9 vss vss mim_u2x11
xdu2_10 vss vss mim_u2x11
xdu2_11 vss vss mim_u2x11
xdu2_12 vss vss mim_u2x11
xdu2_13 vss vss mim_u2x11
xdu2_14 vss vss mim_u2x11
xdu2_15 vss vss mim_u2x11
xdu2_16 vss vss mim_u2x11
xdu2_17 vss vss mim_u2x11
xdu2_18 vss vss mim_u2x11
xdu2_19 vss vss mim_u2x11
xdu2_20 vss vss mim_u2x11
xdu2_21 vss vss mim_u2x11
xdu2_22 vss vss mim_u2x11
xdu2_23 vss vss mim_u2x11
xdu2_24 vss vss mim_u2x11
xdu2u0 vss vss mim_u2
xdu2u1 vss vss mim_u2
xdu2u2 vss vss mim_u2
xdu2u3 vss vss mim_u2
xdu2u4 vss vss mim_u2
xdu2u5 vss vss mim_u2
xdu2u6 vss vss mim_u2
xdu2u7 vss vss mim_u2
xdu2u8 vss vss mim_u2
.ends caparray

* U1 = 100 fF: (6.92 + 0.15 um)^2 at 2 fF/um^2, on the 5 nm grid
.subckt mim_u1 top bottom
xunit top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mim_u1

.subckt mim_u1x6 top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mim_u1x6

* U2 = 10 fF: (2.09 + 0.15 um)^2 at 2 fF/um^2, on the 5 nm grid
.subckt mim_u2 top bottom
xunit top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends mim_u2

.subckt mim_u2x11 top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends mim_u2x11
