* Supply, references, clock and reset of the whole-circuit benches
* The deck sets period, eco, and the input sources inp_s and inn_s.
.param reset_at=1 reset_cycles=8

vsupply vdd 0 {vdd}
vground vss 0 0

* references from the bench, 20 ohm each
vrefp_s vrefp_s 0 {vrefp}
vrefn_s vrefn_s 0 {vrefn}
vcm_s vcm_s 0 {vcm}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
rvcm vcm_s vcm 20

* input, 100 ohm per side
rinp inp_s inp 100
rinn inn_s inn 100

* clock and reset from kit cells on their own supply, so that their edges
* are real and their current stays out of the power figures; clk rises
* at whole periods, and a deck may ask for a second reset of two cycles at
* reset_at.
* The power-up reset lasts 8 cycles, and every record starts after it.
vclock_s clock_s 0 pulse({vdd} 0 0 0.3n 0.3n {period/2-0.3n} {period})
vbench vdd_bench 0 {vdd}
xclock clock_s vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_2
vreset_s reset_s 0 pwl(0 {vdd} {reset_cycles*period} {vdd} {reset_cycles*period+0.3n} 0 {reset_at} 0 {reset_at+0.3n} {vdd}
+ {reset_at+2*period} {vdd} {reset_at+2*period+0.3n} 0)
xreset reset_s vss vss vdd_bench vdd_bench rst sky130_fd_sc_hd__buf_2
veco_s eco 0 {eco*vdd}

* loads of the code outputs: the logic's registers and their wires
cy10 y1_0 0 5f
cy11 y1_1 0 5f
cy20 y2_0 0 5f
cy21 y2_1 0 5f
cy22 y2_2 0 5f
cy23 y2_3 0 5f

xdut vdd vss inp inn vrefp vrefn vcm clk eco rst y1_0 y1_1 y2_0 y2_1 y2_2 y2_3 mash

* The OTAs' switched-capacitor CMFB has no DC path, so the operating point
* leaves their control nodes floating and the outputs near a rail, and from
* there they took 15 to 20 cycles to converge. Starting the operating point
* at the typical steady state brings that down to about 3 cycles at every
* corner. bias_start shows the bias cell's start from a dead supply, and
* power_up (outside CI) the whole circuit's.
.ic v(xdut.xota1.cmfb)=0.8 v(xdut.xota2.cmfb)=0.78
.ic v(xdut.v1p)={vcm} v(xdut.v1n)={vcm} v(xdut.v2p)={vcm} v(xdut.v2n)={vcm}
.ic v(xdut.sp)={vcm} v(xdut.sn)={vcm} v(xdut.s2p)=0.5 v(xdut.s2n)=0.5
