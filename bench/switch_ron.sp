* switch_ron: on-resistance of the mid-rail switches over the signal range
* The native switch that connects C_s1 to the input (W=20, L=0.5) is swept
* with its gate at vdd; 1 mV across it gives its resistance.
vgate gate 0 {vdd}
vsource source 0 0.9
vdrop drain source 1m
xswitch drain gate source 0 sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
dc vsource 0.5 1.3 0.02
let ron = 1m/abs(i(vdrop))
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
rusage time
.endc
.end
