* settle2: OTA2 holding v2 in ph1 and taking its DAC-2-window step in ph2, fast and economy
.include circuit/ota2.spice
.include circuit/caparray.spice

.param eco=0
.param iref_dc={eco ? 5u : 20u}

* Timing: the run starts at the end of a ph2. ph2 opens at t_close, the DAC
* windows 1 ns later, and ph1 closes 2 ns after ph2. ph1 would end length1
* later and is then held for twice length1 for its final value. The next ph2
* has DAC 1 at 7.5 ns and the DAC-2 window at 13.5 ns (ss_cold), would end
* length2 after it starts, and is held as long as that window.
* The load kicks v2's common mode up by about 80 mV at ss_cold, and its slow
* return drags the difference along, so a hold of one length1 read the
* ss_cold ph1 residual 11% low.
.param t_close=2n
.param t_window={t_close+1n}
.param t_ph1={t_close+2n}
.param length1={eco ? 188n : 38n}
.param t_end1={t_ph1+length1}
.param t_open={t_end1+2*length1}
.param t_ph2={t_open+2n}
.param t_dac1={t_ph2+7.5n}
.param t_dac2={t_ph2+13.5n}
.param length2={eco ? 203.5n : 53.5n}
.param t_end2={t_ph2+length2}
.param t_final2={t_end2+length2-13.5n}
.csparam t_ph1={t_ph1}
.csparam t_end1={t_end1}
.csparam t_open={t_open}
.csparam t_ph2={t_ph2}
.csparam t_end2={t_end2}
.csparam t_final2={t_final2}

* state: v2 = -0.6 V held on C_I2; C_v2 samples v1 = +0.4 V, C_x2 samples
* x = +0.9 FS; in the DAC-2 window y1 = -1 and y2 = +1 (half a +1, half b 0),
* so v2 moves by about +0.85 V
.param v2_initial=-0.6
.param v1_in=0.4
.param x_in=0.72
.param vcmi=0.5

* supply, references and inputs as in the whole-circuit benches
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm_s vcm_s 0 {vcm}
vrefp_s vrefp_s 0 {vrefp}
vrefn_s vrefn_s 0 {vrefn}
rvcm vcm_s vcm 20
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
vcmi_s vcmi_s 0 {vcmi}
rcmi vcmi_s vcmi 100
vinp inp_s 0 {vcm+x_in/2}
vinn inn_s 0 {vcm-x_in/2}
rinp inp_s inp 100
rinn inn_s inn 100

* v1 as stage 1 leaves it
vv1p v1p_s 0 {vcm+v1_in/2}
vv1n v1n_s 0 {vcm-v1_in/2}
rv1p v1p_s v1p 100
rv1n v1n_s v1n 100

* Phases: a kit inverter on the bench supply drives an output inverter sized
* as the clock generator's or DAC decoder's, so edges and their loads are
* those of the chip. out starts at high (0 or 1) and toggles at t1 and t2.
.subckt phase out vdd_bench high=0 t1=1 t2=2 wn=24 wp=60
vin in 0 pwl(0 {high*vdd} {t1} {high*vdd} {t1+0.3n} {(1-high)*vdd} {t2} {(1-high)*vdd} {t2+0.3n} {high*vdd})
xinv in 0 0 vdd_bench vdd_bench inb sky130_fd_sc_hd__inv_2
xn out inb 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out inb vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase
xph2 ph2 vdd_bench phase high=1 t1={t_close} t2={t_ph2}
xph2l ph2l vdd_bench phase high=1 t1={t_close} t2={t_dac2} wn=4 wp=10
xph2w ph2w vdd_bench phase high=1 t1={t_window} t2={t_ph2} wn=8 wp=20
xph1 ph1 vdd_bench phase high=0 t1={t_ph1} t2={t_open}
xph1d ph1d vdd_bench phase high=0 t1={t_ph1} t2={t_open+1n}
xfb1 fb1 vdd_bench phase high=1 t1={t_window} t2={t_dac1} wn=4 wp=10
xl1z l1z vdd_bench phase high=1 t1={t_window} wn=4 wp=8
xl1n l1n vdd_bench phase high=0 t1={t_dac2} wn=2 wp=4
xl1nb l1nb vdd_bench phase high=1 t1={t_dac2} wn=2 wp=4
xdaz daz vdd_bench phase high=1 t1={t_window} wn=4 wp=8
xdap dap vdd_bench phase high=0 t1={t_dac2} wn=2 wp=4
xdapb dapb vdd_bench phase high=1 t1={t_dac2} wn=2 wp=4
xdbz dbz vdd_bench phase high=1 t1={t_window} t2={t_dac2} wn=4 wp=8
voff off 0 0
von on 0 {vdd}

* OTA2 and the capacitor array; stage-1 groups other than the feedback
* capacitors are idle
iref2 vdd iref2 {iref_dc}
x2 vdd 0 s2p s2n v2p v2n iref2 vcm ph1 ph2 ota2
xcaps 0 0 0 0 fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b vcm vcm vcm vcm 0 0 0 0
+ x2p_t x2p_b x2n_t x2n_b cvp_t cvp_b cvn_t cvn_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b hp_t hp_b hn_t hn_b
+ s2n v2p s2p v2n 0 caparray

* C_fbp and C_fbe sample v2 in ph1 and give it to stage 1 in ph2, whose
* summing nodes sit at vcm; C_fbo holds, and only its open switch loads v2
xfbppt1 fbpp_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppt2 fbpp_t ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnt1 fbpn_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnt2 fbpn_t ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppb1 fbpp_b ph1d v2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppb2 fbpp_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnb1 fbpn_b ph1d v2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnb2 fbpn_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbept1 fbep_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbept2 fbep_t ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbent1 fben_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbent2 fben_t ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbepb1 fbep_b ph1d v2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbepb2 fbep_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbenb1 fben_b ph1d v2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbenb2 fben_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopb1 vcm off v2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbonb1 vcm off v2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage-2 switches, sized as in the stage netlist
* C_x2: x in ph1, the DAC-1 level in the DAC-2 window
xx2pt1 x2p_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2pt2 x2p_t ph2 s2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2nt1 x2n_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2nt2 x2n_t ph2 s2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2pb1 x2p_b ph1d inp 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2pb2 x2p_b on vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2pb3 x2p_b l1z vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2pb4 x2p_b l1n vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xx2nb1 x2n_b ph1d inn 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2nb2 x2n_b l1nb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2nb3 x2n_b l1z vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2nb4 x2n_b off vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* C_v2 samples v1; its top plate floats until the DAC-2 window
xcvpt1 cvp_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvpt2 cvp_t ph2l s2n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvnt1 cvn_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvnt2 cvn_t ph2l s2p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvpb1 cvp_b ph1d v1p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvpb2 cvp_b ph2w vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvnb1 cvn_b ph1d v1n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvnb2 cvn_b ph2w vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* C_dac2a: level +1
xdapt1 dap_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdapt2 dap_t ph2 s2n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdant1 dan_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdant2 dan_t ph2 s2p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdapb1 dap_b ph1d vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdapb2 dap_b dapb vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdapb3 dap_b daz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdapb4 dap_b off vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdanb1 dan_b ph1d vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdanb2 dan_b on vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdanb3 dan_b daz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdanb4 dan_b dap vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* C_dac2b: level 0
xdbpt1 dbp_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbpt2 dbp_t ph2 s2n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbnt1 dbn_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbnt2 dbn_t ph2 s2p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbpb1 dbp_b ph1d vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpb2 dbp_b on vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpb3 dbp_b dbz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpb4 dbp_b off vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdbnb1 dbn_b ph1d vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbnb2 dbn_b on vrefp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbnb3 dbn_b dbz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbnb4 dbn_b off vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* C_h samples v2, timed as C_v2
xhpt1 hp_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpt2 hp_t ph2l s2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnt1 hn_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnt2 hn_t ph2l s2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpb1 hp_b ph1d v2p 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpb2 hp_b ph2w vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhnb1 hn_b ph1d v2n 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhnb2 hn_b ph2w vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reset switches, open
xrsts s2p off s2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsto v2p off v2n 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Quantiser-2 adders, one subcircuit a comparator and side. Their v2 plates
* sit on C_h's bottom plate; the x - y1 and threshold plates are held at
* their ph1 levels, since the top plates float in ph2.
.subckt adder top v1_plate v2_plate x_plate threshold_plate vcm ph1 threshold_side=1.5
xcx top x_plate sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcv top v1_plate sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch top v2_plate sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xct top threshold_plate sky130_fd_pr__cap_mim_m3_1 w={threshold_side} l={threshold_side}
xr top ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends adder
xq2a_p q2an cvp_b hp_b inp vrefp vcm ph1 adder threshold_side=4.593
xq2a_n q2ap cvn_b hn_b inn vrefn vcm ph1 adder threshold_side=4.593
xq2b_p q2bn cvp_b hp_b inp vrefp vcm ph1 adder threshold_side=2.589
xq2b_n q2bp cvn_b hn_b inn vrefn vcm ph1 adder threshold_side=2.589
xq2c_p q2cn cvp_b hp_b inp vrefn vcm ph1 adder threshold_side=2.589
xq2c_n q2cp cvn_b hn_b inn vrefp vcm ph1 adder threshold_side=2.589
xq2d_p q2dn cvp_b hp_b inp vrefn vcm ph1 adder threshold_side=4.593
xq2d_n q2dp cvn_b hn_b inn vrefp vcm ph1 adder threshold_side=4.593

* vcmi decoupling, references and wires of both stage netlists
xdci vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cws2p s2p 0 20f
cws2n s2n 0 20f
cwv2p v2p 0 120f
cwv2n v2n 0 120f
cwinp inp 0 60f
cwinn inn 0 60f

* Starting state for the operating point only. Through 1e12 H the summing
* nodes follow the outputs at DC, offset so that C_I2 holds v2_initial with
* its summing plates at vcmi; the SC CMFB has no DC path, so a servo sets
* its control node for an output common mode at vcm. Both are open in the
* transient.
vholdp holdp v2p {vcmi-vcm-v2_initial/2}
vholdn holdn v2n {vcmi-vcm+v2_initial/2}
lholdp holdp s2n 1e12
lholdn holdn s2p 1e12
bcm cms 0 v = v(x2.vbr) + 5*((v(v2p)+v(v2n))/2 - {vcm})
lcm cms x2.cmfb 1e12

* A failed operating point falls back to a transient one, which leaves the
* SC CMFB floating, so the start is given and the control section checks it.
.nodeset v(v2p)={vcm+v2_initial/2} v(v2n)={vcm-v2_initial/2} v(s2p)={vcmi} v(s2n)={vcmi} v(x2.cmfb)=0.78
.csparam vcm_level={vcm}
.csparam v2_level={v2_initial}

.control
set num_threads=1
option klu noinit
save v2p v2n

* Leakage drifts a held v2 slowly, so figures under about 2e-5 are at this
* method's floor.
tran 0.5n $&t_final2
let v2 = v(v2p) - v(v2n)
let start_cm = (v(v2p)[0] + v(v2n)[0])/2 - $&vcm_level
let start_error = v2[0] - $&v2_level
if abs(start_cm) > 0.02 | abs(start_error) > 0.02
  echo "Error: the operating point left v2 off its starting state"
  echo "ota2_operating_point = failed"
end
meas tran held find v2 at=$&t_ph1
meas tran ph1_end find v2 at=$&t_end1
meas tran ph1_final find v2 at=$&t_open
meas tran ph2_start find v2 at=$&t_ph2
meas tran ph2_end find v2 at=$&t_end2
meas tran ph2_final find v2 at=$&t_final2
let ota2_ph1_step_v = held
let ota2_ph1_residual_fast = (ph1_final - ph1_end)/held
let ota2_ph2_step_v = ph2_final - ph2_start
let ota2_ph2_residual_fast = (ph2_final - ph2_end)/(ph2_final - ph2_start)
echo "ota2_ph1_step_v = $&ota2_ph1_step_v"
echo "ota2_ph2_step_v = $&ota2_ph2_step_v"
echo "ota2_ph1_residual_fast = $&ota2_ph1_residual_fast"
echo "ota2_ph2_residual_fast = $&ota2_ph2_residual_fast"

* Economy: reset loads the circuit again and drops the options. Its
* dynamics are four times slower, so a 1 ns step is as fine as 0.5 ns above.
alterparam eco=1
reset
option klu noinit
tran 1n $&t_final2
let v2 = v(v2p) - v(v2n)
let start_cm = (v(v2p)[0] + v(v2n)[0])/2 - $&vcm_level
let start_error = v2[0] - $&v2_level
if abs(start_cm) > 0.02 | abs(start_error) > 0.02
  echo "Error: the operating point left v2 off its starting state"
  echo "ota2_operating_point = failed"
end
meas tran held find v2 at=$&t_ph1
meas tran ph1_end find v2 at=$&t_end1
meas tran ph1_final find v2 at=$&t_open
meas tran ph2_start find v2 at=$&t_ph2
meas tran ph2_end find v2 at=$&t_end2
meas tran ph2_final find v2 at=$&t_final2
let ota2_ph1_residual_economy = (ph1_final - ph1_end)/held
let ota2_ph2_residual_economy = (ph2_final - ph2_end)/(ph2_final - ph2_start)
echo "ota2_ph1_residual_economy = $&ota2_ph1_residual_economy"
echo "ota2_ph2_residual_economy = $&ota2_ph2_residual_economy"
rusage time
.endc
.end
