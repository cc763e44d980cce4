* ota1_settle: settling of both integrators in the whole circuit, largest steps
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* A 0.9 FS sine with a 40-cycle period drives every code pattern of quantiser 1
* against large feedback terms, so the largest v1 and v2 steps occur. Its
* negative peak falls in cycle 30, after the power-up reset, and the run ends
* four cycles later.
vinp inp_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 0)
vinn inn_s 0 sin({vcm} 0.36 {1/(40*period)} 0 0 180)

.control
option klu
* No device bypass here: it freezes slow settling tails, and took OTA2's
* phase-2 residual at ss_hot from 0.044% to 0.239%.
set num_threads=1
save xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.ph1 xdut.ph2 rst vcm
tran 0.2n 3.4u 0 0.5n
wrdata settle.txt xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.ph1 xdut.ph2 rst vcm
rusage all
.endc
.end
