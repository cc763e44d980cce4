* input-referred offset and open-loop DC gain of OTA1, both modes

.param eco=0
.param iref_dc = {eco ? 5u : 20u}
.include circuit/ota1.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vph1 ph1 0 0
vph2 ph2 0 {vdd}

iref vdd iref {iref_dc}
xota1 vdd 0 inp inn outp outn iref vcm ph1 ph2 ota1
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Each output returns to the opposite input through a huge inductor, so at
* DC the inputs sit at the outputs' common mode (vcm) and their difference
* is the offset, short by one part in the DC gain.
lfbp outp inn 1e12
lfbn outn inp 1e12

* The SC CMFB has no DC path, so a servo sets its control node at DC.
bcm c1 0 v = v(xota1.vbr) + 5*((v(outp)+v(outn))/2 - {vcm})
lcm c1 xota1.cmfb 1e12

* the gain: a differential signal through 1 F, open at DC
vsig sig 0 dc 0 ac 1
bsigp sigp 0 v = 0.5*v(sig)
bsign sign 0 v = -0.5*v(sig)
csigp sigp inp 1
csign sign inn 1

.nodeset v(outp)=0.9 v(outn)=0.9 v(xota1.cmfb)=0.75

.control
set num_threads=1
op
let mv = 1e3*(v(inp) - v(inn))
echo "ota1_offset_mv_fast = $&mv"
ac lin 1 10 10
let gain = mean(db((v(outp)-v(outn))/(v(inp)-v(inn))))
echo "ota1_gain_db_fast = $&gain"
alterparam eco=1
reset
op
let mv = 1e3*(v(inp) - v(inn))
echo "ota1_offset_mv_economy = $&mv"
ac lin 1 10 10
let gain = mean(db((v(outp)-v(outn))/(v(inp)-v(inn))))
echo "ota1_gain_db_economy = $&gain"
rusage time
.endc
.end
