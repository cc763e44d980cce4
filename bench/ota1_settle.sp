* ota1_settle: first integrator settling in the whole circuit, largest step
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* A 0.9 FS sine with a 40-cycle period drives every code pattern of quantiser 1
* against large feedback terms, so the largest v1 steps occur.
vinp inp_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 0)
vinn inn_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 180)

.control
save xdut.v1p xdut.v1n xdut.ph2
tran 0.2n 4.5u 0 0.5n
let v1 = v(xdut.v1p) - v(xdut.v1n)
wrdata settle.txt v1 xdut.ph2
.endc
.end
