* dcstep: gain from the step between -0.5 and +0.5 FS DC inputs, fast mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n x=-0.5

* the input in FS, 0.8 V differential
vinp inp_s 0 {vcm+0.4*x}
vinn inn_s 0 {vcm-0.4*x}

* Codes are read 90 ns into each cycle, inside their valid window, from the
* end of the power-up reset; 171 rows give 170 recombined samples, 10 to
* settle and 160 for the sinc3.
.control
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
tran 100n 19.09u 2.09u 2n
linearize
wrdata codes_low.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
alterparam x=0.5
reset
tran 100n 19.09u 2.09u 2n
linearize
wrdata codes_high.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
.endc
.end
