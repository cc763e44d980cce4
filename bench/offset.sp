* offset: input-referred offset with the input at vcm, fast mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* both inputs held at vcm through the source resistors
vinp inp_s 0 {vcm}
vinn inn_s 0 {vcm}

.control
option klu
* The Newton tolerance of 1e-3 cuts the run by about 40%. On the same step at
* tt it moved the two readings by 0.17 and 0.12 mV and the gain by 0.037%
* against 3e-4, far inside their rows; the sine keeps 3e-4.
option reltol=1e-3
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
tran 100n 17.89u 0.89u 2n
linearize
wrdata codes.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
rusage time
.endc
.end
