* sine: SNDR of a -6 dBFS coherent sine in fast mode
.include ../circuit/mash.spice
.include drive.spice
.param eco=0 period=100n

* 0.5 FS at bin 7 of 512 samples at 10 MHz
.param frequency={7/(512*period)}
vinp inp_s 0 sin({vcm} 0.2 {frequency} 0 0 0)
vinn inn_s 0 sin({vcm} 0.2 {frequency} 0 0 180)

* 545 rows: 544 recombined samples, 32 to settle and 512 for the spectrum
.control
option klu
* Device bypass, as in dcstep. reltol stays at the sign-off's 3e-4, because
* 1e-3 took the SNDR from 64.5 to 58.4 dB.
option bypass=1
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
* Steps longer than 0.5 ns across a clock edge flipped the comparator latches
* (14 flips and 65.3 dB in this record at 2 ns).
tran 100n 55.29u 0.89u 0.5n
linearize
wrdata codes.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
rusage time
.endc
.end
