* StrongARM comparator with NOR SR latch
.subckt comparator vdd vss clk inp inn q qb

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, sets the integration current

* input pair
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 14 um2, 1.3 mV pair offset sigma
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 14 um2, 1.3 mV pair offset sigma

* regenerative latch
xlnp outp outn dinp vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 um2, its offset reaches the input divided by 11
xlnn outn outp dinn vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.8 um2, its offset reaches the input divided by 11
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches in late, offset divided by 160
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches in late, offset divided by 160

* precharge
xrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside clk low
xron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside clk low
xrdp dinp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside clk low
xrdn dinn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets well inside clk low

* output buffers
* The SR latch hangs on these inverters, not on outp and outn, because a load that follows
* the held decision gave more than 2 mV of memory.
xiap ya outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on outp
xibp ya outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one NOR input
xian yb outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on outn
xibn yb outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one NOR input

* SR latch
xqn1 qb ya vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 30 fF down
xqn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 30 fF down
xqp1 qm ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
xqp2 qb q qm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
xbn1 q yb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 30 fF down
xbn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 30 fF down
xbp1 bm yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
xbp2 q qb bm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up

.ends comparator
