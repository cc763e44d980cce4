* power: supply power in fast and economy mode after a reset
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n x=0.3

vinp inp_s 0 {vcm+0.4*x}
vinn inn_s 0 {vcm-0.4*x}

* Fast mode: 40 cycles after the power-up, the last 30 averaged. Economy
* mode: 170 cycles with the same DC input, so that the run also shows
* economy conversion.
.control
option klu
* device bypass, as in dcstep
option bypass=1
* The Newton tolerance of 1e-3 cuts the run by about 40%. Power is an
* average, and the readings of this deck stand far from their limits.
option reltol=1e-3
* A 0.5 ns step limit would force 800 points into every 400 ns economy cycle,
* so this deck keeps 2 ns. The default truncation tolerance makes the
* simulator's latch flips at the clock edges rare (one in 48 fast and four in
* 179 economy cycles).
option trtol=7
save i(vsupply) vdd inp_s inn_s y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
tran 2n 4.8u 0 2n
let supply = -v(vdd)*i(vsupply)
meas tran fast_w avg supply from=1.8u to=4.8u
let fast_mw = fast_w*1e3
print fast_mw
rusage time
alterparam eco=1
alterparam period=400n
reset
tran 400n 71.56u 3.56u 2n
let supply = -v(vdd)*i(vsupply)
meas tran economy_w avg supply from=7.56u to=19.56u
let economy_mw = economy_w*1e3
print economy_mw
let input_fs = (v(inp_s)-v(inn_s))/0.8
linearize y1_0 y1_1 y2_0 y2_1 y2_2 y2_3 input_fs
wrdata codes_economy.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
wrdata input_economy.txt input_fs
rusage time
.endc
.end
