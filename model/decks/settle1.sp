* settle1: OTA1 in the integrating phase, its largest step, fast and economy
.include circuit/ota1.spice
.include circuit/caparray.spice

.param eco=0
.param iref_dc={eco ? 5u : 20u}

* Timing: ph1 opens at t_open, ph1d 1 ns later, ph2 closes 2 ns after ph1
* and DAC 1 7.5 ns after ph2 (ss_cold). ph2 would end a window later, and is
* held as long again for the final value.
.param t_open=2n
.param t_ph2={t_open+2n}
.param t_dac={t_ph2+7.5n}
.param window={eco ? 196n : 46n}
.param t_end={t_dac+window}
.param t_final={t_end+window}
.csparam t_ph2={t_ph2}
.csparam t_end={t_end}
.csparam t_final={t_final}

* state before the step: v1 at -0.2 V, x at +0.9 FS with y1 = -1,
* v2[n] = -0.2 V and v2[n-1] = +0.2 V, so v1 moves by about +0.41 V
.param v1_initial=-0.2
.param x_in=0.72
.param v2_now=-0.2
.param v2_old=0.2

* supply, references and inputs as in the whole-circuit benches
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm_s vcm_s 0 {vcm}
vrefp_s vrefp_s 0 {vrefp}
vrefn_s vrefn_s 0 {vrefn}
rvcm vcm_s vcm 20
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
vcmi_s vcmi 0 0.5
vinp inp_s 0 {vcm+x_in/2}
vinn inn_s 0 {vcm-x_in/2}
rinp inp_s inp 100
rinn inn_s inn 100

* v2 as stage 2 leaves it, for C_fbp (this cycle) and C_fbo (the last one)
vw2p w2p_s 0 {vcm+v2_now/2}
vw2n w2n_s 0 {vcm-v2_now/2}
vu2p u2p_s 0 {vcm+v2_old/2}
vu2n u2n_s 0 {vcm-v2_old/2}
rw2p w2p_s w2p 100
rw2n w2n_s w2n 100
ru2p u2p_s u2p 100
ru2n u2n_s u2n 100

* Phases: a kit inverter on the bench supply drives an output inverter sized
* as the clock generator's, so edges and their loads are those of the chip.
* out starts at high (0 or 1) and toggles at t1 and again at t2.
.subckt phase out vdd_bench high=0 t1=1 t2=2 wn=24 wp=60
vin in 0 pwl(0 {high*vdd} {t1} {high*vdd} {t1+0.3n} {(1-high)*vdd} {t2} {(1-high)*vdd} {t2+0.3n} {high*vdd})
xinv in 0 0 vdd_bench vdd_bench inb sky130_fd_sc_hd__inv_2
xn out inb 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out inb vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase
xph1 ph1 vdd_bench phase high=1 t1={t_open}
xph1d ph1d vdd_bench phase high=1 t1={t_open+1n}
xph2 ph2 vdd_bench phase high=0 t1={t_ph2}
xdn dn vdd_bench phase high=0 t1={t_dac} wn=2 wp=4
xdnb dnb vdd_bench phase high=1 t1={t_dac} wn=2 wp=4
xfb1 fb1 vdd_bench phase high=0 t1={t_dac} wn=4 wp=10
xfb1e fb1e vdd_bench phase high=0 t1={t_dac} wn=4 wp=10
vdp dp 0 0
vdz dz 0 0
vdpb dpb 0 {vdd}
voff off 0 0

* OTA1 and the capacitor array; stage-2 groups other than C_v2 are idle
iref1 vdd iref1 {iref_dc}
x1 vdd 0 sp sn v1p v1n iref1 vcm ph1 ph2 ota1
xcaps s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b
+ sn v1p sp v1n 0 0 0 0 cvp_t cvp_b cvn_t cvn_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 caparray

* stage-1 switches, sized as in the stage netlist
xs1pt1 s1p_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pt2 s1p_t ph2 sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nt1 s1n_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nt2 s1n_t ph2 sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pb1 s1p_b ph1d inp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pb2 s1p_b dpb vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pb3 s1p_b dz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pb4 s1p_b dn vrefn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1nb1 s1n_b ph1d inn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nb2 s1n_b dnb vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nb3 s1n_b dz vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nb4 s1n_b dp vrefn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* C_fbp samples v2[n] and gives it now
xfbppt1 fbpp_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppt2 fbpp_t ph2 sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnt1 fbpn_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnt2 fbpn_t ph2 sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppb1 fbpp_b ph1d w2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppb2 fbpp_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnb1 fbpn_b ph1d w2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnb2 fbpn_b fb1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* C_fbe samples v2[n] for the next cycle; its summing-node switch stays open
xfbept1 fbep_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbept2 fbep_t off sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbent1 fben_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbent2 fben_t off sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbepb1 fbep_b ph1d w2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbepb2 fbep_b off vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbenb1 fben_b ph1d w2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbenb2 fben_b off vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* C_fbo gives v2[n-1]. It samples in this run's ph1 from a source holding
* the last cycle's v2, which leaves it with the charge it would have held.
xfbopt1 fbop_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopt2 fbop_t ph2 sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbont1 fbon_t ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbont2 fbon_t ph2 sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopb1 fbop_b ph1d u2p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopb2 fbop_b fb1e vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbonb1 fbon_b ph1d u2n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbonb2 fbon_b fb1e vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reset switches, open
xrsts sp off sn 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsto v1p off v1n 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* quantiser-1 adders; the threshold plates are held at their ph1 levels
xqxp1 qxp ph1d inp 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqxp2 qxp ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqxn1 qxn ph1d inn 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqxn2 qxn ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqvp1 qvp ph1d v1p 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqvp2 qvp ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqvn1 qvn ph1d v1n 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqvn2 qvn ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchp q1hn qxp sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xchn q1hp qxn sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcvhp q1hn qvp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcvhn q1hp qvn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcthp q1hn vrefn sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcthn q1hp vrefp sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xrhp q1hn ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrhn q1hp ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclp q1ln qxp sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcln q1lp qxn sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcvlp q1ln qvp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcvln q1lp qvn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xctlp q1ln vrefp sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xctln q1lp vrefn sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xrlp q1ln ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln q1lp ph1 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_v2 samples v1 in ph1, with the quantiser-2 adders' v1 plates (4 x 150 fF)
* on its bottom plate; its top plate floats in ph2 until the DAC-2 window
xcvpt1 cvp_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvnt1 cvn_t ph1 vcmi 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvpb1 cvp_b ph1d v1p 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvpb2 cvp_b ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvnb1 cvn_b ph1d v1n 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvnb2 cvn_b ph2 vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xq2vp cvp_b vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 mult=4
xq2vn cvn_b vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 mult=4

* reference decoupling and wires of the stage netlist
xdcp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdcn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cwsp sp 0 30f
cwsn sn 0 30f
cwv1p v1p 0 80f
cwv1n v1n 0 80f
cwinp inp 0 60f
cwinn inn 0 60f

* Starting state for the operating point only. Through 1e12 H the summing
* nodes follow the outputs at DC, offset by half of v1_initial, so C_I1 starts
* with v1 = v1_initial; the SC CMFB has no DC path, so a servo sets its control
* node for an output common mode at vcm. Both are open in the transient.
vholdp holdp v1p {-v1_initial/2}
vholdn holdn v1n {v1_initial/2}
lholdp holdp sn 1e12
lholdn holdn sp 1e12
bcm cms 0 v = v(x1.vbr) + 5*((v(v1p)+v(v1n))/2 - {vcm})
lcm cms x1.cmfb 1e12

* Economy at ss_cold with some mismatch samples found no operating point
* from the default start and fell back to a transient one, which left the
* outputs 0.5 V high. This start, with a servo gain of 5 rather than 20,
* converged at four corners and eight samples, and the control section
* checks it.
.nodeset v(v1p)={vcm+v1_initial/2} v(v1n)={vcm-v1_initial/2} v(sp)={vcm} v(sn)={vcm} v(x1.cmfb)=0.7
.csparam vcm_level={vcm}
.csparam v1_level={v1_initial}

.control
set num_threads=1
option klu noinit
save v1p v1n

* Leakage into C_I1 drifts the held v1 by up to 60 uV/us at ff_hot, so
* figures under about 3e-5 are at this method's floor.
tran 0.5n $&t_final
let v1 = v(v1p) - v(v1n)
let start_cm = (v(v1p)[0] + v(v1n)[0])/2 - $&vcm_level
let start_error = v1[0] - $&v1_level
if abs(start_cm) > 0.02 | abs(start_error) > 0.02
  echo "Error: the operating point left v1 off its starting state"
  echo "ota1_operating_point = failed"
end
meas tran v1_start find v1 at=$&t_ph2
meas tran v1_end find v1 at=$&t_end
meas tran v1_final find v1 at=$&t_final
let ota1_step_v = v1_final - v1_start
let ota1_residual_fast = (v1_final - v1_end)/(v1_final - v1_start)
echo "ota1_step_v = $&ota1_step_v"
echo "ota1_residual_fast = $&ota1_residual_fast"

* Economy: reset loads the circuit again and drops the options. Its
* dynamics are four times slower, so a 1 ns step is as fine as 0.5 ns above.
alterparam eco=1
reset
option klu noinit
tran 1n $&t_final
let v1 = v(v1p) - v(v1n)
let start_cm = (v(v1p)[0] + v(v1n)[0])/2 - $&vcm_level
let start_error = v1[0] - $&v1_level
if abs(start_cm) > 0.02 | abs(start_error) > 0.02
  echo "Error: the operating point left v1 off its starting state"
  echo "ota1_operating_point = failed"
end
meas tran v1_start find v1 at=$&t_ph2
meas tran v1_end find v1 at=$&t_end
meas tran v1_final find v1 at=$&t_final
let ota1_residual_economy = (v1_final - v1_end)/(v1_final - v1_start)
echo "ota1_residual_economy = $&ota1_residual_economy"
rusage time
.endc
.end
