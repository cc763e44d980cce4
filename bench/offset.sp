* offset: input-referred offset with the input at vcm, fast mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* both inputs held at vcm through the source resistors
vinp inp_s 0 {vcm}
vinn inn_s 0 {vcm}

.control
option klu
* device bypass, as in dcstep
option bypass=1
* A DC reading averages the loop's own tolerance error away, so 1e-3 does here.
option reltol=1e-3
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
* Steps longer than 0.5 ns across a clock edge flipped the comparator latches.
tran 100n 17.89u 0.89u 0.5n
linearize
wrdata codes.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
rusage time
.endc
.end
