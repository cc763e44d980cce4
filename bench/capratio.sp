* capratio: charge that each bottom-plate step gives the summing nodes
.include ../circuit/caparray.spice

* Top plates sit on the summing nodes as in the phase that transfers them
* (ph2), held at AC ground by the ammeters vsum*. C_fbe and C_fbo take
* turns: the one that holds has its top plate open through rfb*.
xarray sn b_s1p sp b_s1n sp b_fbpp sn b_fbpn fbep_t b_fbep fben_t b_fben fbop_t b_fbop fbon_t b_fbon
+ sn b_i1p sp b_i1n s2n b_x2p s2p b_x2n s2n b_v2p s2p b_v2n s2n b_dap s2p b_dan s2n b_dbp s2p b_dbn
+ s2n b_hp s2p b_hn s2n b_i2p s2p b_i2n 0 caparray
rfbep fbep_t sn 1m
rfben fben_t sp 1m
rfbop fbop_t sn 1e12
rfbon fbon_t sp 1e12
vsump sp 0 0
vsumn sn 0 0
vsum2p s2p 0 0
vsum2n s2n 0 0

* bottom plates, one driven at a time
vbs1p b_s1p 0 dc 0 ac 0
vbs1n b_s1n 0 dc 0 ac 0
vbfbpp b_fbpp 0 dc 0 ac 0
vbfbpn b_fbpn 0 dc 0 ac 0
vbfbep b_fbep 0 dc 0 ac 0
vbfben b_fben 0 dc 0 ac 0
vbfbop b_fbop 0 dc 0 ac 0
vbfbon b_fbon 0 dc 0 ac 0
vbi1p b_i1p 0 dc 0 ac 0
vbi1n b_i1n 0 dc 0 ac 0
vbx2p b_x2p 0 dc 0 ac 0
vbx2n b_x2n 0 dc 0 ac 0
vbv2p b_v2p 0 dc 0 ac 0
vbv2n b_v2n 0 dc 0 ac 0
vbdap b_dap 0 dc 0 ac 0
vbdan b_dan 0 dc 0 ac 0
vbdbp b_dbp 0 dc 0 ac 0
vbdbn b_dbn 0 dc 0 ac 0
vbhp b_hp 0 dc 0 ac 0
vbhn b_hn 0 dc 0 ac 0
vbi2p b_i2p 0 dc 0 ac 0
vbi2n b_i2n 0 dc 0 ac 0

.control
set num_threads=1
* pF per volt of a bottom-plate step: charge into the capacitor's own
* summing node less the charge into the other one, which is what the
* integrator keeps of a differential step
let scale = 1e12/(2*pi*1e6)
echo "" > caps.txt

* odd cycle: C_fbe gives, C_fbo holds
alter vbfbpp acmag = 1
ac lin 1 1meg 1meg
let c = (imag(i(vsump)) - imag(i(vsumn)))*scale
set fbpp_odd = "$&c"
alter vbfbpp acmag = 0
alter vbfbpn acmag = 1
ac lin 1 1meg 1meg
let c = (imag(i(vsumn)) - imag(i(vsump)))*scale
set fbpn_odd = "$&c"
alter vbfbpn acmag = 0
foreach b s1p fbep i1p
  alter vb$b acmag = 1
  ac lin 1 1meg 1meg
  let c = (imag(i(vsumn)) - imag(i(vsump)))*scale
  echo "$b $&c" >> caps.txt
  alter vb$b acmag = 0
end
foreach b s1n fben i1n
  alter vb$b acmag = 1
  ac lin 1 1meg 1meg
  let c = (imag(i(vsump)) - imag(i(vsumn)))*scale
  echo "$b $&c" >> caps.txt
  alter vb$b acmag = 0
end
foreach b x2p v2p dap dbp hp i2p
  alter vb$b acmag = 1
  ac lin 1 1meg 1meg
  let c = (imag(i(vsum2n)) - imag(i(vsum2p)))*scale
  echo "$b $&c" >> caps.txt
  alter vb$b acmag = 0
end
foreach b x2n v2n dan dbn hn i2n
  alter vb$b acmag = 1
  ac lin 1 1meg 1meg
  let c = (imag(i(vsum2p)) - imag(i(vsum2n)))*scale
  echo "$b $&c" >> caps.txt
  alter vb$b acmag = 0
end

* even cycle: C_fbo gives, C_fbe holds
alter rfbep resistance = 1e12
alter rfben resistance = 1e12
alter rfbop resistance = 1m
alter rfbon resistance = 1m
alter vbfbop acmag = 1
ac lin 1 1meg 1meg
let c = (imag(i(vsumn)) - imag(i(vsump)))*scale
echo "fbop $&c" >> caps.txt
alter vbfbop acmag = 0
alter vbfbon acmag = 1
ac lin 1 1meg 1meg
let c = (imag(i(vsump)) - imag(i(vsumn)))*scale
echo "fbon $&c" >> caps.txt
alter vbfbon acmag = 0

* C_fbp gives in both cycles: the mean of the two
alter vbfbpp acmag = 1
ac lin 1 1meg 1meg
let c = ($fbpp_odd + (imag(i(vsump)) - imag(i(vsumn)))*scale)/2
echo "fbpp $&c" >> caps.txt
alter vbfbpp acmag = 0
alter vbfbpn acmag = 1
ac lin 1 1meg 1meg
let c = ($fbpn_odd + (imag(i(vsumn)) - imag(i(vsump)))*scale)/2
echo "fbpn $&c" >> caps.txt
alter vbfbpn acmag = 0
rusage time
.endc
.end
