* ota2 loop gain and common-mode loop in the integrating phase

.param eco=0
.param iref_dc = {eco ? 5u : 20u}
.include circuit/ota2.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vph1 ph1 0 0
vph2 ph2 0 {vdd}

* references of the integrating phase, input common mode
vcmi_src cmi_src 0 0.5
rcmi cmi_src cmi 1k

* differential loop: x1, broken at both outputs by Middlebrook's double injection
iref1 vdd iref1 {iref_dc}
x1 vdd 0 sp sn ap an iref1 vcm ph1 ph2 ota2
vmp ap jp 0
vmn an jn 0
vxp bp jp dc 0 ac 0.5
vxn bn jn dc 0 ac -0.5
izp 0 jp dc 0 ac 0
izn 0 jn dc 0 ac 0
xci1p bp sn sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xci1n bn sp sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xcs1p sp rsp sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xcs1n sn rsn sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xswsp rsp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswsn rsn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xloadp bp 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xloadn bn 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
lbsp cmi sp 1e12
lbsn cmi sn 1e12

* The SC CMFB has no DC path, so a servo through a huge inductor sets the
* control node at DC (output common mode at vcm) and is open in the AC run.
bcm1 s1 0 v = v(x1.vbr) + 20*((v(ap)+v(an))/2 - {vcm})
lcm1 s1 x1.cmfb 1e12

* common-mode loop: x2 closed in the same fixture, its control node driven
* through vcmx; x3 is a replica whose outputs and inputs follow x2, so its
* own control node, loaded by its own gates, gives the returned signal
iref2 vdd iref2 {iref_dc}
x2 vdd 0 s2p s2n o2p o2n iref2 vcm ph1 ph2 ota2
xc2ip o2p s2n sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xc2in o2n s2p sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xc2sp s2p r2sp sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xc2sn s2n r2sn sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xsw2sp r2sp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsw2sn r2sn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xl2p o2p 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xl2n o2n 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
lb2p cmi s2p 1e12
lb2n cmi s2n 1e12
bcm2 s2 0 v = v(x2.vbr) + 20*((v(o2p)+v(o2n))/2 - {vcm})
lcm2 s2 s2a 1e12
ccm2 s2a 0 1
vcmx x2.cmfb s2a dc 0 ac 1

iref3 vdd iref3 {iref_dc}
x3 vdd 0 s3p s3n o3p o3n iref3 vcm ph1 ph2 ota2
e3op o3p 0 o2p 0 1
e3on o3n 0 o2n 0 1
e3sp s3p 0 s2p 0 1
e3sn s3n 0 s2n 0 1
lcm3 s2a x3.cmfb 1e12

* booster loop of the negative side: x4 in the same fixture as x1, its
* booster output gn1 driven through vbx, so the loop is open there; x5 is a
* replica whose inputs, outputs and folding node follow x4, so its own gn1,
* loaded by its own cascode gate, clamp and load, gives the returned signal
iref4 vdd iref4 {iref_dc}
x4 vdd 0 s4p s4n o4p o4n iref4 vcm ph1 ph2 ota2
xc4ip o4p s4n sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xc4in o4n s4p sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68
xc4sp s4p r4sp sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xc4sn s4n r4sn sky130_fd_pr__cap_mim_m3_1 w=43.44 l=43.44
xsw4sp r4sp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsw4sn r4sn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xl4p o4p 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xl4n o4n 0 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
lb4p cmi s4p 1e12
lb4n cmi s4n 1e12
bcm4 s4 0 v = v(x4.vbr) + 20*((v(o4p)+v(o4n))/2 - {vcm})
lcm4 s4 x4.cmfb 1e12
bbx sx 0 v = v(x5.gn1)
lbx sx sxa 1e12
cbx sxa 0 1
vbx x4.gn1 sxa dc 0 ac 0

iref5 vdd iref5 {iref_dc}
x5 vdd 0 s5p s5n o5p o5n iref5 vcm ph1 ph2 ota2
e5op o5p 0 o4p 0 1
e5on o5n 0 o4n 0 1
e5sp s5p 0 s4p 0 1
e5sn s5n 0 s4n 0 1
e5fn x5.foldn 0 x4.foldn 0 1
lcm5 x4.cmfb x5.cmfb 1e12

.control
set num_threads=1
save ap an bp bn sp sn vmp#branch vmn#branch vxp#branch vxn#branch x2.cmfb x3.cmfb x4.gn1 x5.gn1
op
ac dec 40 10 3g
let tv = -(v(ap)-v(an))/(v(bp)-v(bn))
let again = (v(ap)-v(an))/(v(sp)-v(sn))
let tcm = -v(x3.cmfb)/v(x2.cmfb)
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 10 3g
let ti = -(i(vmp)-i(vmn))/(i(vxn)-i(vxp))
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180*cph(tl)/pi
let cdb = db(ac1.tcm)
let cph_ = 180*cph(ac1.tcm)/pi
let gdb = db(ac1.again)
meas ac dc_gain_db find gdb at=10
meas ac loop_gain_db find tdb at=10
meas ac cm_loop_gain_db find cdb at=10
meas ac ugf when tdb=0
meas ac tph_u find tph at=ugf
meas ac cm_ugf when cdb=0
meas ac cph_u find cph_ at=cm_ugf
let pm_deg = 180 + tph_u
let cm_pm_deg = 180 + cph_u
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "cm_loop_gain_db = $&cm_loop_gain_db"
echo "ugf_hz = $&ugf"
echo "cm_ugf_hz = $&cm_ugf"

* booster loop, a third run with only vbx driven
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vcmx[acmag] = 0
alter @vbx[acmag] = 1
ac dec 40 10 3g
let tb = -v(x5.gn1)/v(x4.gn1)
let bdb = db(tb)
let bph = 180*cph(tb)/pi
meas ac booster_loop_gain_db find bdb at=10
meas ac booster_ugf when bdb=0
meas ac bph_u find bph at=booster_ugf
let booster_pm_deg = 180 + bph_u
echo "booster_pm_deg = $&booster_pm_deg"
echo "booster_loop_gain_db = $&booster_loop_gain_db"
echo "booster_ugf_hz = $&booster_ugf"
rusage time
.endc
.end
