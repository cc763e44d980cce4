* capratio: ratios of the capacitor array, from AC currents at 1 MHz
.include ../circuit/caparray.spice

* Every top plate is driven with 1 V AC and every bottom plate returns to
* ground through its own ammeter, so each capacitor reads alone.
vtop top 0 dc 0 ac 1
xarray top s1p top s1n top fbpp top fbpn top fbep top fben top fbop top fbon top i1p top i1n top x2p
+ top x2n top v2p top v2n top dap top dan top dbp top dbn top hp top hn top i2p top i2n 0 caparray
vs1p s1p 0 0
vs1n s1n 0 0
vfbpp fbpp 0 0
vfbpn fbpn 0 0
vfbep fbep 0 0
vfben fben 0 0
vfbop fbop 0 0
vfbon fbon 0 0
vi1p i1p 0 0
vi1n i1n 0 0
vx2p x2p 0 0
vx2n x2n 0 0
vv2p v2p 0 0
vv2n v2n 0 0
vdap dap 0 0
vdan dan 0 0
vdbp dbp 0 0
vdbn dbn 0 0
vhp hp 0 0
vhn hn 0 0
vi2p i2p 0 0
vi2n i2n 0 0

.control
ac lin 1 1meg 1meg
let pf = 1e12/(2*pi*1e6)
let c_s1p = mag(i(vs1p))*pf
let c_s1n = mag(i(vs1n))*pf
let c_fbpp = mag(i(vfbpp))*pf
let c_fbpn = mag(i(vfbpn))*pf
let c_fbep = mag(i(vfbep))*pf
let c_fben = mag(i(vfben))*pf
let c_fbop = mag(i(vfbop))*pf
let c_fbon = mag(i(vfbon))*pf
let c_i1p = mag(i(vi1p))*pf
let c_i1n = mag(i(vi1n))*pf
let c_x2p = mag(i(vx2p))*pf
let c_x2n = mag(i(vx2n))*pf
let c_v2p = mag(i(vv2p))*pf
let c_v2n = mag(i(vv2n))*pf
let c_dap = mag(i(vdap))*pf
let c_dan = mag(i(vdan))*pf
let c_dbp = mag(i(vdbp))*pf
let c_dbn = mag(i(vdbn))*pf
let c_hp = mag(i(vhp))*pf
let c_hn = mag(i(vhn))*pf
let c_i2p = mag(i(vi2p))*pf
let c_i2n = mag(i(vi2n))*pf
echo "s1p $&c_s1p" > caps.txt
echo "s1n $&c_s1n" >> caps.txt
echo "fbpp $&c_fbpp" >> caps.txt
echo "fbpn $&c_fbpn" >> caps.txt
echo "fbep $&c_fbep" >> caps.txt
echo "fben $&c_fben" >> caps.txt
echo "fbop $&c_fbop" >> caps.txt
echo "fbon $&c_fbon" >> caps.txt
echo "i1p $&c_i1p" >> caps.txt
echo "i1n $&c_i1n" >> caps.txt
echo "x2p $&c_x2p" >> caps.txt
echo "x2n $&c_x2n" >> caps.txt
echo "v2p $&c_v2p" >> caps.txt
echo "v2n $&c_v2n" >> caps.txt
echo "dap $&c_dap" >> caps.txt
echo "dan $&c_dan" >> caps.txt
echo "dbp $&c_dbp" >> caps.txt
echo "dbn $&c_dbn" >> caps.txt
echo "hp $&c_hp" >> caps.txt
echo "hn $&c_hn" >> caps.txt
echo "i2p $&c_i2p" >> caps.txt
echo "i2n $&c_i2n" >> caps.txt
.endc
.end
