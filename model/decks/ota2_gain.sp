* open-loop DC gain of OTA2, both modes, with DC feedback

.param eco=0
.param iref_dc = {eco ? 5u : 20u}
.include circuit/ota2.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vph1 ph1 0 0
vph2 ph2 0 {vdd}
vsig sig 0 dc 0 ac 1

* A mismatch sample's offset would drive an open-loop OTA into a rail, so
* each output returns to the opposite input through 1e12 H, a short at DC
* and open at 10 Hz, around the 0.5 V input common mode of the PMOS pair.
* The input takes the signal through 1 F.
iref2 vdd iref2 {iref_dc}
x2 vdd 0 p2 n2 o2p o2n iref2 vcm ph1 ph2 ota2
bf2p f2p 0 v = 0.5 - 0.5*(v(o2p)-v(o2n))
bf2n f2n 0 v = 0.5 + 0.5*(v(o2p)-v(o2n))
lf2p f2p p2 1e12
lf2n f2n n2 1e12
bs2p s2p 0 v = 0.5*v(sig)
bs2n s2n 0 v = -0.5*v(sig)
cs2p s2p p2 1
cs2n s2n n2 1
bcm2 c2 0 v = v(x2.vbr) + 5*((v(o2p)+v(o2n))/2 - {vcm})
lcm2 c2 x2.cmfb 1e12

.nodeset v(o2p)=0.9 v(o2n)=0.9 v(x2.cmfb)=0.75

.control
set num_threads=1
save o2p o2n p2 n2
op
ac lin 1 10 10
let g2 = mean(db((v(o2p)-v(o2n))/(v(p2)-v(n2))))
echo "ota2_gain_db_fast = $&g2"
alterparam eco=1
reset
op
ac lin 1 10 10
let g2 = mean(db((v(o2p)-v(o2n))/(v(p2)-v(n2))))
echo "ota2_gain_db_economy = $&g2"
rusage time
.endc
.end
