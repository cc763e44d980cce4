* reset_release: the differential reset keeps the integrators' common mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n x=0.5 reset_at=4u

vinp inp_s 0 {vcm+0.4*x}
vinn inn_s 0 {vcm-0.4*x}

* After the power-up the loop runs 32 cycles at 0.5 FS, is reset for two,
* and runs on. The summing nodes' common mode takes about 20 cycles to reach
* its level after the operating point, so the reset comes after that.
.control
option klu
* device bypass, as in dcstep
option bypass=1
* The Newton tolerance of 1e-3 cuts the run by about 40%, and the readings
* of this deck stand far from their limits.
option reltol=1e-3
save xdut.sp xdut.sn vcm xdut.v1p xdut.v1n xdut.v2p xdut.v2n
tran 50n 6u 0 0.5n
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_end find v1 at=4.199u
meas tran v2_end find v2 at=4.199u
let v1_rest_mv = abs(v1_end)*1e3
let v2_rest_mv = abs(v2_end)*1e3
print v1_rest_mv v2_rest_mv
let cm = abs((v(xdut.sp)+v(xdut.sn))/2 - v(vcm))
meas tran cm_peak max cm from=3.9u to=5u
meas tran cm_peak_before max cm from=2.8u to=3.9u
let cm_peak_mv = cm_peak*1e3
let cm_peak_before_mv = cm_peak_before*1e3
print cm_peak_mv cm_peak_before_mv

* The switching kick at the start of ph2 moves the summing nodes in every
* cycle, so the reset is judged on the settled common mode: on a 50 ns grid
* the samples fall on the rising and falling clock edges, at the ends of ph1
* and just before ph2 ends.
linearize xdut.sp xdut.sn vcm
let settled = abs((v(xdut.sp)+v(xdut.sn))/2 - v(vcm))
meas tran cm_settled max settled from=3.9u to=5u
meas tran cm_settled_before max settled from=2.8u to=3.9u
let cm_shift_mv = cm_settled*1e3
let cm_shift_before_mv = cm_settled_before*1e3
print cm_shift_mv cm_shift_before_mv
rusage time
.endc
.end
