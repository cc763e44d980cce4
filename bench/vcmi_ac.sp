* vcmi_ac: loop gain of the vcmi follower in the bias block
.include circuit/bias.spice

vdd vdd 0 {vdd}
veco eco 0 0
vcm vcm 0 {vcm}

* xa carries the real load, its follower loop opened at x by vbx; xb is a
* replica whose vcmi follows xa's, so its own x, loaded by its own shunt
* gate and damping network, gives the returned signal
xa vdd 0 eco ia1 ia2 vcmi bias
xla1 ia1 ia1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla2 ia2 ia2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bbx sx 0 v = v(xb.x)
lbx sx sxa 1e12
cbx sxa 0 1
vbx xa.x sxa dc 0 ac 1

xb vdd 0 eco ib1 ib2 vcmib bias
xlb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
evb vcmib 0 vcmi 0 1

* Switched load of ph1: the top plates of stage 2 (3.7 pF a side) through
* their reset switches, bottom plates on the signals (AC ground here).
* Stage 1 resets its top plates to vcm, so it is no load here.
* vsel closes the switches in the second run.
vsel sel 0 0
bph1 ph1 0 v = v(vdd)*v(sel)
xs2p vcmi ph1 t2p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n vcmi ph1 t2n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2p t2p vcm sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc2n t2n vcm sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.control
set num_threads=1
save vcmi xa.x xb.x
ac dec 40 1k 3g
let t = -v(xb.x)/v(xa.x)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac loop_gain_ph2_db find tdb at=1k
meas ac ugf_ph2 when tdb=0
meas ac tph_ph2 find tph at=ugf_ph2
let pm_ph2 = 180 + tph_ph2

alter vsel dc = 1
ac dec 40 1k 3g
let t = -v(xb.x)/v(xa.x)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac loop_gain_ph1_db find tdb at=1k
meas ac ugf_ph1 when tdb=0
meas ac tph_ph1 find tph at=ugf_ph1
let pm_ph1 = 180 + tph_ph1

let pm_ph2 = ac1.pm_ph2
let loop_gain_ph2_db = ac1.loop_gain_ph2_db
let ugf_ph2 = ac1.ugf_ph2
let pm_deg = pm_ph1
if pm_ph2 < pm_ph1
  let pm_deg = pm_ph2
end
echo "pm_deg = $&pm_deg"
echo "pm_ph1_deg = $&pm_ph1"
echo "pm_ph2_deg = $&pm_ph2"
echo "loop_gain_db = $&loop_gain_ph2_db"
echo "ugf_ph1_hz = $&ugf_ph1"
echo "ugf_ph2_hz = $&ugf_ph2"
rusage time
.endc
.end
