* Two-phase non-overlapping clock generator with even/odd qualifiers
.subckt clockgen vdd vss clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph1e ph1de ph1o ph1do ph2e ph2o dac1 dac2 stb1 stb2
+ fb1 fb1e fb1o

* input buffer
xin0 clk c0n vdd vss clockgen_inv wn=2 wp=5 $ light load on the kit inverter
xin1 c0n c0 vdd vss clockgen_inv wn=4 wp=10 $ drives the ph1 gates and five cells

* Every delay cell delays only its rising edge and is cleared within a few
* hundred ps, so each cell adds one slow ramp per cycle and its clearing edge
* falls together with an edge that is there anyway. The falling-edge events
* form one chain, the rising-edge events another. Times are at tt.

* after clk falls
xda c0 c0 ta tan vdd vss clockgen_delay length=34 cw=1 wn=1 wp=2.5 $ ends ph1d about 1 ns after ph1
xdq tan te tq tqn vdd vss clockgen_delay length=72 cw=2 wn=2 wp=5 $ ph2 rises 3 ns after clk
xds1 tqn c0 c0 stb1 ts1n vdd vss clockgen_delay2 length=57 cw=2 wn=2 wp=5 $ stb1 1.4 ns after ph2, 0.14 pF
xdd1 ts1n td dac1 td1n vdd vss clockgen_delay length=70 cw=2 wn=2 wp=5 $ dac1 1.5 ns after stb1, 0.14 pF
xds2 td1n c0 c0 stb2 ts2n vdd vss clockgen_delay2 length=144 cw=2 wn=3 wp=7.5 $ stb2 3 ns after dac1, 0.21 pF
xdd2 ts2n td dac2 td2n vdd vss clockgen_delay length=122 cw=2 wn=2 wp=5 $ dac2 2.5 ns after stb2, 0.14 pF

* after clk rises
* The DAC windows end after ph2, so that the DAC switches open only once the
* top plates have left the summing nodes; opened first, their level-dependent
* charge went into the integrators as a DAC gain error of about 0.5%.
xde c0n c0n te ten vdd vss clockgen_delay length=175 cw=4 wn=1 wp=2.5 $ ph2 ends 7.5 ns after clk
xdd ten c0n td tdn vdd vss clockgen_delay length=100 cw=1 wn=1 wp=2.5 $ DAC windows end 0.9 ns after ph2 at tt, 0.3 ns at ff_hot
xdp tdn ta tp tpn vdd vss clockgen_delay length=55 cw=2 wn=3 wp=7.5 $ ph1 starts 10 ns after clk

* ph1, ph1d and ph2
xg1 tp c0 ph1b vdd vss clockgen_nand2 wn=6 wp=6 $ also drives the big inverter
xo1 ph1b ph1 vdd vss clockgen_inv wn=24 wp=60 $ 1.5 pF within 0.5 ns at ss_cold
xg2 tp ph1db vdd vss clockgen_inv wn=6 wp=12 $ same strength as the ph1 gate
xo2 ph1db ph1d vdd vss clockgen_inv wn=24 wp=60 $ 1.5 pF within 0.5 ns at ss_cold
xg3 tq ph2b vdd vss clockgen_inv wn=6 wp=12 $ same strength as the ph1 gate
xo3 ph2b ph2 vdd vss clockgen_inv wn=24 wp=60 $ 1.5 pF within 0.5 ns at ss_cold

* qualified phases
xg4 tp c0 even ph1en vdd vss clockgen_nand3 wn=1 wp=1 $ unit gate
xo4 ph1en ph1e vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF
xg5 tp even ph1den vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo5 ph1den ph1de vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF
xg6 tp c0 odd ph1on vdd vss clockgen_nand3 wn=1 wp=1 $ unit gate
xo6 ph1on ph1o vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF
xg7 tp odd ph1don vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo7 ph1don ph1do vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF
xg8 tq even2 ph2en vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo8 ph2en ph2e vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF
xg9 tq odd2 ph2on vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo9 ph2on ph2o vdd vss clockgen_inv wn=5 wp=12.5 $ 0.36 pF

* feedback bottom plates on the DAC-1 window
* The feedback capacitors give their charge together with DAC 1, so OTA1
* sees one step per cycle and no excursion the wrong way before it.
xg10 dac1 fb1b vdd vss clockgen_inv wn=1 wp=2.5 $ unit gate
xo10 fb1b fb1 vdd vss clockgen_inv wn=4 wp=10 $ two natives, 0.25 pF
xg11 dac1 even2 fb1en vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo11 fb1en fb1e vdd vss clockgen_inv wn=4 wp=10 $ two natives, 0.25 pF
xg12 dac1 odd2 fb1on vdd vss clockgen_nand2 wn=1 wp=1 $ unit gate
xo12 fb1on fb1o vdd vss clockgen_inv wn=4 wp=10 $ two natives, 0.25 pF

* even/odd
* rst and the ph2 copy are taken while ph1 is high, the toggle between the
* clk rise and the end of the DAC windows, so the two never overlap.
xlr rst ph1 ph1b rs rsn vdd vss clockgen_latch $ unit latch
xl2 even ph1 ph1b even2 odd2 vdd vss clockgen_latch $ unit latch
xwn c0n td win vdd vss clockgen_nor2 wn=1 wp=1 $ unit gate
xwi win winb vdd vss clockgen_inv wn=1 wp=2.5 $ unit gate
xnx rsn even2 next vdd vss clockgen_nand2 wn=1 wp=1 $ even after rst, else toggle
xl1 next win winb even odd vdd vss clockgen_latch $ unit latch

* Output wires, estimated at 0.1 fF/um over the planned routes
cwph1 ph1 vss 150f
cwph1d ph1d vss 150f
cwph2 ph2 vss 150f
cwph1b ph1b vss 40f
cwph1db ph1db vss 40f
cwph2b ph2b vss 40f
cwph1e ph1e vss 60f
cwph1de ph1de vss 60f
cwph1o ph1o vss 60f
cwph1do ph1do vss 60f
cwph2e ph2e vss 60f
cwph2o ph2o vss 60f
cwdac1 dac1 vss 40f
cwdac2 dac2 vss 40f
cwstb1 stb1 vss 40f
cwstb2 stb2 vss 60f
cwfb1 fb1 vss 60f
cwfb1e fb1e vss 60f
cwfb1o fb1o vss 60f

.ends clockgen

* inverter
.subckt clockgen_inv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends clockgen_inv

* two-input NAND
.subckt clockgen_nand2 a b y vdd vss wn=1 wp=1
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ doubled for the stack
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ doubled for the stack
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ matches the pull-down
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ matches the pull-down
.ends clockgen_nand2

* three-input NAND
.subckt clockgen_nand3 a b c y vdd vss wn=1 wp=1
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={0.87*wn} as={0.87*wn} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ tripled for the stack
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={0.87*wn} as={0.87*wn} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ tripled for the stack
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={0.87*wn} as={0.87*wn} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ tripled for the stack
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ matches the pull-down
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ matches the pull-down
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ matches the pull-down
.ends clockgen_nand3

* two-input NOR
.subckt clockgen_nor2 a b y vdd vss wn=1 wp=1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={5*wp} l=0.15 ad={1.45*wp} as={1.45*wp} pd={2*(5*wp+0.29)} ps={2*(5*wp+0.29)} $ stacked, so wide
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w={5*wp} l=0.15 ad={1.45*wp} as={1.45*wp} pd={2*(5*wp+0.29)} ps={2*(5*wp+0.29)} $ stacked, so wide
.ends clockgen_nor2

* Rising-edge delay: the pfet charges x through the resistor, the reset nfet
* clears it at once. x floats high for at most 8 ns between the two, so it
* needs no keeper.
.subckt clockgen_delay gon rst out outn vdd vss length=20 cw=2 wn=2 wp=5
xs top gon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small next to the resistor
xr top x vss sky130_fd_pr__res_high_po w=0.35 l={length} $ 325 ohm/sq
xc vss x vss vss sky130_fd_pr__nfet_01v8 w={cw} l=2 ad={0.29*cw} as={0.29*cw} pd={2*(cw+0.29)} ps={2*(cw+0.29)} $ about 17 fF/um of width
xn x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears x within 0.2 ns
xyn outn x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on x
xyp outn x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on x
xon out outn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the fan-out
xop out outn vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the fan-out
.ends clockgen_delay

* same with a second enable in series
.subckt clockgen_delay2 gon1 gon2 rst out outn vdd vss length=20 cw=2 wn=2 wp=5
xs1 top gon1 mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small next to the resistor
xs2 mid gon2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small next to the resistor
xr top x vss sky130_fd_pr__res_high_po w=0.35 l={length} $ 325 ohm/sq
xc vss x vss vss sky130_fd_pr__nfet_01v8 w={cw} l=2 ad={0.29*cw} as={0.29*cw} pd={2*(cw+0.29)} ps={2*(cw+0.29)} $ about 17 fF/um of width
xn x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears x within 0.2 ns
xyn outn x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on x
xyp outn x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on x
xon out outn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the fan-out
xop out outn vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the fan-out
.ends clockgen_delay2

* static latch, transparent while en is high
.subckt clockgen_latch d en enb q qn vdd vss
xp1 m1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the keeper at ss_cold
xp2 qn enb m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the keeper at ss_cold
xn2 qn en m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper
xn1 m2 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper
xqn q qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates
xqp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a few gates
xkn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xkp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
.ends clockgen_latch
