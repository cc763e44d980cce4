* ota1 loop gain and common-mode loop in the integrating phase

.param eco=0
.param iref_dc = {eco ? 5u : 20u}
.include circuit/ota1.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vph1 ph1 0 0
vph2 ph2 0 {vdd}

* references of the integrating phase, input common mode
vcmi_src cmi_src 0 {vcm}
rcmi cmi_src cmi 1k

* differential loop: x1, broken at both outputs by Middlebrook's double injection
iref1 vdd iref1 {iref_dc}
x1 vdd 0 sp sn ap an iref1 vcm ph1 ph2 ota1
vmp ap jp 0
vmn an jn 0
vxp bp jp dc 0 ac 0.5
vxn bn jn dc 0 ac -0.5
izp 0 jp dc 0 ac 0
izn 0 jn dc 0 ac 0
xci1p bp sn sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
xci1n bn sp sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
xcs1p sp rsp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcs1n sn rsn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcfbp sp rfp sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84
xcfbn sn rfn sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84
xswsp rsp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswsn rsn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xswfp rfp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=65.2 ps=65.2
xswfn rfn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=65.2 ps=65.2
xwirep bp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xwiren bn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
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
x2 vdd 0 s2p s2n o2p o2n iref2 vcm ph1 ph2 ota1
xc2ip o2p s2n sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
xc2in o2n s2p sky130_fd_pr__cap_mim_m3_1 w=66.93 l=66.93
xc2sp s2p r2sp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc2sn s2n r2sn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xc2fp s2p r2fp sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84
xc2fn s2n r2fn sky130_fd_pr__cap_mim_m3_1 w=48.84 l=48.84
xsw2sp r2sp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsw2sn r2sn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsw2fp r2fp vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=65.2 ps=65.2
xsw2fn r2fn vdd vcm 0 sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 ad=9.28 as=9.28 pd=65.2 ps=65.2
xw2p o2p 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xw2n o2n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
lb2p cmi s2p 1e12
lb2n cmi s2n 1e12
bcm2 s2 0 v = v(x2.vbr) + 20*((v(o2p)+v(o2n))/2 - {vcm})
lcm2 s2 s2a 1e12
ccm2 s2a 0 1
vcmx x2.cmfb s2a dc 0 ac 1

iref3 vdd iref3 {iref_dc}
x3 vdd 0 s3p s3n o3p o3n iref3 vcm ph1 ph2 ota1
e3op o3p 0 o2p 0 1
e3on o3n 0 o2n 0 1
e3sp s3p 0 s2p 0 1
e3sn s3n 0 s2n 0 1
lcm3 s2a x3.cmfb 1e12

* The extracted OTA found no operating point at ff_hot in economy mode from
* the default start, so the outputs and control nodes start near their levels.
.nodeset v(ap)=0.9 v(an)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(x1.cmfb)=0.75 v(x2.cmfb)=0.75 v(x3.cmfb)=0.75

.control
set num_threads=1
save ap an bp bn sp sn vmp#branch vmn#branch vxp#branch vxn#branch x2.cmfb x3.cmfb
option klu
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
wrdata loop_gain.txt tdb tph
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
rusage time
.endc
.end
