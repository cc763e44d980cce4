* noise of OTA1 and OTA2 in the integrating phase, both modes

.param eco=0
.param iref_dc = {eco ? 5u : 20u}
.include circuit/ota1.spice
.include circuit/ota2.spice
.include circuit/caparray.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vph1 ph1 0 0
vph2 ph2 0 {vdd}

* The kit gives a conducting nfet_03v3_nvt negative channel noise (-0.08 of
* 4kT gds at tt), so each native that conducts here gets 4kT gds of its
* operating point added in parallel: r1 is set to 1/gds before each noise
* run, and its short-circuit noise current is copied across the switch.
.subckt native_noise a b
r1 n 0 1k
v1 n 0 0
f1 a b v1 1
.ends native_noise

* every capacitor of both stages, placed as in the DAC windows of an even cycle:
* C_s1, C_fbp and C_fbo give their charge to stage 1, C_fbe holds
xcaps s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b
+ sn b1p sp b1n x2p_t x2p_b x2n_t x2n_b cvp_t cvp_b cvn_t cvn_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b
+ hp_t hp_b hn_t hn_b s2n b2p s2p b2n 0 caparray

* stage 1: OTA1, its top-plate switches on the summing nodes and the bottom-plate switches to vcm
iref1 vdd iref1 {iref_dc}
xota1 vdd 0 sp sn o1p o1n iref1 vcm ph1 ph2 ota1
vx1p b1p o1p dc 0 ac 0.5
vx1n b1n o1n dc 0 ac -0.5
xwire1p b1p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xwire1n b1n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xs1pt s1p_t vdd sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nt s1n_t vdd sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1pb s1p_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1nb s1n_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppt fbpp_t vdd sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnt fbpn_t vdd sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbppb fbpp_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbpnb fbpn_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopt fbop_t vdd sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbont fbon_t vdd sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbopb fbop_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbonb fbon_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* C_fbe holds v2 with its switches open; its plates get a DC path through them
xfbept fbep_t 0 sn 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfbent fben_t 0 sp 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
rfbep fbep_t vcm 1e12
rfben fben_t vcm 1e12
rfbepb fbep_b vcm 1e12
rfbenb fben_b vcm 1e12

* added noise of the conducting natives
xns1pt s1p_t sn native_noise
xns1nt s1n_t sp native_noise
xns1pb s1p_b vcm native_noise
xns1nb s1n_b vcm native_noise
xnfbppt fbpp_t sp native_noise
xnfbpnt fbpn_t sn native_noise
xnfbppb fbpp_b vcm native_noise
xnfbpnb fbpn_b vcm native_noise
xnfbopt fbop_t sn native_noise
xnfbont fbon_t sp native_noise
xnfbopb fbop_b vcm native_noise
xnfbonb fbon_b vcm native_noise

* DC feedback around each integrating capacitor, open at every frequency of the noise run
lb1p b1p sn 1e12
lb1n b1n sp 1e12

* The SC CMFB has no DC path, so a servo through a huge inductor sets its
* control node at DC and is open at every frequency of the noise run. A gain
* of 20 took 1900 Newton iterations to the operating point, 5 takes 300 and
* leaves the common mode within 3 mV of vcm.
bcm1 c1 0 v = v(xota1.vbr) + 5*((v(o1p)+v(o1n))/2 - {vcm})
lcm1 c1 xota1.cmfb 1e12

* stage 2: OTA2 and the switches of the DAC-2 window
iref2 vdd iref2 {iref_dc}
xota2 vdd 0 s2p s2n o2p o2n iref2 vcm ph1 ph2 ota2
vx2p b2p o2p dc 0 ac 0.5
vx2n b2n o2n dc 0 ac -0.5
xload2p b2p 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xload2n b2n 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xx2pt x2p_t vdd s2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2nt x2n_t vdd s2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2pb x2p_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xx2nb x2n_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvpt cvp_t vdd s2n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvnt cvn_t vdd s2p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcvpb cvp_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvnb cvn_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdapt dap_t vdd s2n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdant dan_t vdd s2p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdapb dap_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdanb dan_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbpt dbp_t vdd s2n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbnt dbn_t vdd s2p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbpb dbp_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbnb dbn_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhpt hp_t vdd s2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnt hn_t vdd s2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpb hp_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhnb hn_b vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* added noise of the conducting natives
xnx2pb x2p_b vcm native_noise
xnx2nb x2n_b vcm native_noise
xncvpb cvp_b vcm native_noise
xncvnb cvn_b vcm native_noise
xndapb dap_b vcm native_noise
xndanb dan_b vcm native_noise
xndbpb dbp_b vcm native_noise
xndbnb dbn_b vcm native_noise
xnhpb hp_b vcm native_noise
xnhnb hn_b vcm native_noise

* OTA2's inputs sit at vcmi, 0.5 V, below its outputs, so a servo closes its DC loop
bdc2p d2p 0 v = 0.5 - (v(b2p)-v(b2n))/2
bdc2n d2n 0 v = 0.5 + (v(b2p)-v(b2n))/2
lb2p d2p s2p 1e12
lb2n d2n s2n 1e12

bcm2 c2 0 v = v(xota2.vbr) + 5*((v(o2p)+v(o2n))/2 - {vcm})
lcm2 c2 xota2.cmfb 1e12

.nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(xota1.cmfb)=0.75

* charge kept on each integrating capacitor, as a differential voltage
eci1 ci1 0 vol='v(b1p)-v(sn)-v(b1n)+v(sp)'
eci2 ci2 0 vol='v(b2p)-v(s2n)-v(b2n)+v(s2p)'

.control
set num_threads=1
set sqrnoise

op
ac lin 1 1meg 1meg
let ota1_beta = real((v(sn)-v(sp))/(v(b1p)-v(b1n)))
let ota2_beta = real((v(s2n)-v(s2p))/(v(b2p)-v(b2n)))
echo "ota1_beta = $&ota1_beta"
echo "ota2_beta = $&ota2_beta"

* Output noise and the noise kept on the integrating capacitors, integrated
* from 1 kHz to 100 GHz: a band ten times wider adds under 0.5% of the power.
* ngspice has no periodic noise analysis, so this stationary noise of the
* integrating phase stands for what each capacitor holds when ph2 ends.
set mode = fast
foreach eco 0 1
  if $eco = 1
    set mode = economy
    alterparam eco=1
    reset
  end
  op
  foreach sw s1pt s1nt s1pb s1nb fbppt fbpnt fbppb fbpnb fbopt fbont fbopb fbonb x2pb x2nb cvpb cvnb dapb danb dbpb dbnb hpb hnb
    let r = 1/@m.x{$sw}.msky130_fd_pr__nfet_03v3_nvt[gds]
    alter @r.xn{$sw}.r1[resistance] = $&r
  end
  noise v(b1p,b1n) vx1p dec 10 1k 100g
  let uv = 1e6*sqrt(onoise_total)
  echo "ota1_noise_uv_$mode = $&uv"
  noise v(ci1) vx1p dec 10 1k 100g
  let uv = 1e6*sqrt(onoise_total)
  echo "ota1_noise_ci_uv_$mode = $&uv"
  noise v(b2p,b2n) vx2p dec 10 1k 100g
  let uv = 1e6*sqrt(onoise_total)
  echo "ota2_noise_uv_$mode = $&uv"
  noise v(ci2) vx2p dec 10 1k 100g
  let uv = 1e6*sqrt(onoise_total)
  echo "ota2_noise_ci_uv_$mode = $&uv"
end
rusage time
.endc
.end
