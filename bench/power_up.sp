* power_up: the whole circuit from a dead supply, 0.25 FS DC input
.include ../circuit/mash.spice
.param eco=0 x=0.25 tramp=0.2u
.param period={eco ? 400n : 100n}

* One supply for the modulator, its references, its input and the kit cells
* that drive clk and rst: every source ramps from 0 V with vdd over tramp,
* and no node gets an initial condition, so the switched-capacitor CMFB of
* both OTAs starts from whatever charge the ramp leaves.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0
vrefp_s vrefp_s 0 pwl(0 0 {tramp} {vrefp})
vrefn_s vrefn_s 0 pwl(0 0 {tramp} {vrefn})
vcm_s vcm_s 0 pwl(0 0 {tramp} {vcm})
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
rvcm vcm_s vcm 20
vinp inp_s 0 pwl(0 0 {tramp} {vcm+0.4*x})
vinn inn_s 0 pwl(0 0 {tramp} {vcm-0.4*x})
rinp inp_s inp 100
rinn inn_s inn 100
veco_s eco 0 pwl(0 0 {tramp} {eco*vdd})

* clk runs from the start and rises at whole periods; rst is high from the
* start until 3 cycles after the supply is in range (vdd reaches its value
* at tramp, the bottom of the range at ss_cold)
.param rst_end={ceil(tramp/period)*period+3*period}
vclock_s clock_s 0 pulse({vdd} 0 0 0.3n 0.3n {period/2-0.3n} {period})
xclock clock_s vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
vreset_s reset_s 0 pwl(0 {vdd} {rst_end} {vdd} {rst_end+0.3n} 0)
xreset reset_s vss vss vdd vdd rst sky130_fd_sc_hd__buf_2

* loads of the code outputs, as in the other whole-circuit benches
cy10 y1_0 0 5f
cy11 y1_1 0 5f
cy20 y2_0 0 5f
cy21 y2_1 0 5f
cy22 y2_2 0 5f
cy23 y2_3 0 5f

xdut vdd vss inp inn vrefp vrefn vcm clk eco rst y1_0 y1_1 y2_0 y2_1 y2_2 y2_3 mash

* the run's clock period and the first rising edge with the supply in range,
* for the control section
bperiod bench_period 0 v={period}
bstart bench_start 0 v={ceil(tramp/period)*period}

* One row a cycle, 2 ns after clk rises: the codes are valid and both
* integrators are at the end of ph2. Row 0 is the first rising edge with the
* supply in range, and 200 cycles follow, the last 20 giving the final
* common modes.
.control
option klu
* device bypass, as in dcstep
option bypass=1
* The figures are cycle counts against 50 mV and 1% FS bars, far above the
* error of a Newton tolerance of 1e-3.
option reltol=1e-3
op
let period = v(bench_period)
let first = v(bench_start) + 2n
let stop = first + 200*period + 1n
save y1_0 y1_1 y2_0 y2_1 y2_2 y2_3 xdut.v1p xdut.v1n xdut.v2p xdut.v2n vcm inp_s inn_s
* Steps longer than 0.5 ns across a clock edge flipped the comparator latches.
tran $&period $&stop $&first 0.5n
let input_fs = (v(inp_s)-v(inn_s))/0.8
linearize y1_0 y1_1 y2_0 y2_1 y2_2 y2_3 xdut.v1p xdut.v1n xdut.v2p xdut.v2n vcm input_fs
wrdata codes.txt y1_0 y1_1 y2_0 y2_1 y2_2 y2_3
wrdata common.txt xdut.v1p xdut.v1n xdut.v2p xdut.v2n vcm input_fs
rusage time
.endc
.end
