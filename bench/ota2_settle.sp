* ota2_settle: second integrator holding v2 against its phase-1 load
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

vinp inp_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 0)
vinn inn_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 180)

.control
save xdut.v2p xdut.v2n xdut.ph1
tran 0.2n 4.5u 0 0.5n
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata settle.txt v2 xdut.ph1
.endc
.end
