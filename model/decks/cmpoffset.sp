* input-referred offsets of the six comparators, each on its own adder top plates

.param period=100n
.param input1=0 input2=0 input3=0 input4=0 input5=0 input6=0
.include circuit/comparator.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* ph1 and the two strobes from kit inverters on their own supply, timed as
* in the circuit: the adder top plates reset from 10 to 50 ns, the strobes
* high from 55 to 109 ns of each 100 ns cycle
vbench vdd_bench 0 {vdd}
vph1_s ph1_s 0 pulse(0 {vdd} 50n 0.3n 0.3n 59.4n {period})
vstb_s stb_s 0 pulse({vdd} 0 55n 0.3n 0.3n 53.4n {period})
xph1 ph1_s 0 0 vdd_bench vdd_bench ph1 sky130_fd_sc_hd__inv_2
xstb1 stb_s 0 0 vdd_bench vdd_bench stb1 sky130_fd_sc_hd__inv_2
xstb2 stb_s 0 0 vdd_bench vdd_bench stb2 sky130_fd_sc_hd__inv_2
cwph1 ph1 0 150f
cwstb1 stb1 0 40f
cwstb2 stb2 0 60f

* Each top plate is reset to vcm plus or minus half of its comparator's
* differential input by the adder's native switch, then holds it on the
* adder's capacitors through the decision.

* cmp1l
bd1lp r1lp 0 v = {vcm} + ({input1})/2
bd1ln r1ln 0 v = {vcm} - ({input1})/2
xr1lp q1lp ph1 r1lp 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1ln q1ln ph1 r1ln 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx1lp q1lp vcm sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcx1ln q1ln vcm sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcv1lp q1lp vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcv1ln q1ln vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct1lp q1lp vcm sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xct1ln q1ln vcm sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcmp1l vdd 0 stb1 q1lp q1ln y1l y1lb comparator
cy1l y1l 0 5f

* cmp1h
bd1hp r1hp 0 v = {vcm} + ({input2})/2
bd1hn r1hn 0 v = {vcm} - ({input2})/2
xr1hp q1hp ph1 r1hp 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1hn q1hn ph1 r1hn 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx1hp q1hp vcm sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcx1hn q1hn vcm sky130_fd_pr__cap_mim_m3_1 w=4.322 l=4.322
xcv1hp q1hp vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcv1hn q1hn vcm sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct1hp q1hp vcm sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xct1hn q1hn vcm sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086
xcmp1h vdd 0 stb1 q1hp q1hn y1h y1hb comparator
cy1h y1h 0 5f

* cmp2a
bd2ap r2ap 0 v = {vcm} + ({input3})/2
bd2an r2an 0 v = {vcm} - ({input3})/2
xr2ap q2ap ph1 r2ap 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2an q2an ph1 r2an 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx2ap q2ap vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcx2an q2an vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcv2ap q2ap vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcv2an q2an vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2ap q2ap vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xch2an q2an vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xct2ap q2ap vcm sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593
xct2an q2an vcm sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593
xcmp2a vdd 0 stb2 q2ap q2an y2a y2ab comparator
cy2a y2a 0 5f

* cmp2b
bd2bp r2bp 0 v = {vcm} + ({input4})/2
bd2bn r2bn 0 v = {vcm} - ({input4})/2
xr2bp q2bp ph1 r2bp 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2bn q2bn ph1 r2bn 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx2bp q2bp vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcx2bn q2bn vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcv2bp q2bp vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcv2bn q2bn vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2bp q2bp vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xch2bn q2bn vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xct2bp q2bp vcm sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
xct2bn q2bn vcm sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
xcmp2b vdd 0 stb2 q2bp q2bn y2b y2bb comparator
cy2b y2b 0 5f

* cmp2c
bd2cp r2cp 0 v = {vcm} + ({input5})/2
bd2cn r2cn 0 v = {vcm} - ({input5})/2
xr2cp q2cp ph1 r2cp 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2cn q2cn ph1 r2cn 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx2cp q2cp vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcx2cn q2cn vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcv2cp q2cp vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcv2cn q2cn vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2cp q2cp vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xch2cn q2cn vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xct2cp q2cp vcm sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
xct2cn q2cn vcm sky130_fd_pr__cap_mim_m3_1 w=2.589 l=2.589
xcmp2c vdd 0 stb2 q2cp q2cn y2c y2cb comparator
cy2c y2c 0 5f

* cmp2d
bd2dp r2dp 0 v = {vcm} + ({input6})/2
bd2dn r2dn 0 v = {vcm} - ({input6})/2
xr2dp q2dp ph1 r2dp 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2dn q2dn ph1 r2dn 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx2dp q2dp vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcx2dn q2dn vcm sky130_fd_pr__cap_mim_m3_1 w=3.723 l=3.723
xcv2dp q2dp vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcv2dn q2dn vcm sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xch2dp q2dp vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xch2dn q2dn vcm sky130_fd_pr__cap_mim_m3_1 w=6.138 l=6.138
xct2dp q2dp vcm sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593
xct2dn q2dn vcm sky130_fd_pr__cap_mim_m3_1 w=4.593 l=4.593
xcmp2d vdd 0 stb2 q2dp q2dn y2d y2db comparator
cy2d y2d 0 5f

* the SR latches start low rather than balanced
.ic v(y1l)=0 v(y1h)=0 v(y2a)=0 v(y2b)=0 v(y2c)=0 v(y2d)=0

.control
set num_threads=1
option klu
save y1l y1h y2a y2b y2c y2d vdd

* Bisection of each trip point within +-12.8 mV, all six at once: every
* step runs two cycles at the midpoint and reads the second decision, so
* the comparator's memory is that of an input at its trip point.
setplot new
set state = $curplot
foreach n 1l 1h 2a 2b 2c 2d
  let low_$n = -12.8m
  let high_$n = 12.8m
end
foreach step 1 2 3 4 5 6 7 8 9
  let i = 1
  foreach n 1l 1h 2a 2b 2c 2d
    let middle = ({$state}.low_$n + {$state}.high_$n)/2
    alterparam input{$&i}=$&middle
    let i = i + 1
  end
  reset
  tran 2n 200n
  let half = 0.5*mean(v(vdd))
  foreach n 1l 1h 2a 2b 2c 2d
    meas tran decision find v(y$n) at=195n
    let high = decision gt half
    let middle = ({$state}.low_$n + {$state}.high_$n)/2
    let {$state}.high_$n = high*middle + (1 - high)*{$state}.high_$n
    let {$state}.low_$n = high*{$state}.low_$n + (1 - high)*middle
  end
end

* A trip outside the search range prints no number, which fails the run.
foreach n 1l 1h 2a 2b 2c 2d
  let mv = 1e3*({$state}.low_$n + {$state}.high_$n)/2
  if abs(mv) < 12.7
    echo "cmp{$n}_offset_mv = $&mv"
  else
    echo "cmp{$n}_offset_mv = beyond_12.8_mV"
  end
end
rusage time
.endc
.end
