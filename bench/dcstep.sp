* dcstep: gain from the step between -0.5 and +0.5 FS DC inputs, fast mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* One transient holds both levels: -0.5 FS for 171 code rows after the
* power-up reset, then +0.5 FS for 171 more. The input steps between two
* code reads, and each level drops its first 10 samples.
.param step_at={0.8u+171*period}
vinp inp_s 0 pwl(0 {vcm-0.2} {step_at} {vcm-0.2} {step_at+1n} {vcm+0.2})
vinn inn_s 0 pwl(0 {vcm+0.2} {step_at} {vcm+0.2} {step_at+1n} {vcm-0.2})

* Codes are read 90 ns into each cycle, inside their valid window: 342 rows,
* the first half at -0.5 FS, the second at +0.5 FS.
.control
option klu
* Device bypass skips transistors whose terminals did not move since their
* last evaluation. It cut the CPU by a third, and moved the DC-step levels
* at ff_hot and ss_hot by 0.024% of full scale at most.
option bypass=1
* A DC reading averages the loop's own tolerance error away, so 1e-3 does here.
option reltol=1e-3
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
* Steps longer than 0.5 ns across a clock edge flipped the comparator latches.
tran 100n 34.99u 0.89u 0.5n
linearize
wrdata codes.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
rusage time
.endc
.end
