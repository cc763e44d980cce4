* MASH 1-1 modulator with two-path inter-stage coupling
.subckt mash vdd vss inp inn vrefp vrefn vcm clk eco rst y1_0 y1_1 y2_0 y2_1 y2_2 y2_3

* clocks and bias
xclock vdd vss clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph2l ph2w ph1e ph1de ph1o ph1do ph2e ph2o dac1 dac2 stb1 stb2
+ fb1 fb1e fb1o clockgen
xbias vdd vss eco iota1 iota2 vcmi bias

* integrators
xota1 vdd vss sp sn v1p v1n iota1 vcm ph1 ph2 ota1
xota2 vdd vss s2p s2n v2p v2n iota2 vcm ph1 ph2 ota2
xcaps s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b sn v1p sp v1n
+ x2p_t x2p_b x2n_t x2n_b cvp_t cvp_b cvn_t cvn_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b hp_t hp_b hn_t hn_b s2n v2p s2p v2n vss caparray

xstage1 vdd vss inp inn vcm vrefp vrefn sp sn v1p v1n v2p v2n
+ s1p_t s1p_b s1n_t s1n_b fbpp_t fbpp_b fbpn_t fbpn_b fbep_t fbep_b fben_t fben_b fbop_t fbop_b fbon_t fbon_b
+ ph1 ph1d ph1db ph2 ph2b ph1e ph1de ph1o ph1do ph2e ph2o d1p d1pb d1n d1nb d1z rst
+ q1lp q1ln q1hp q1hn fb1 fb1e fb1o stage1

xstage2 vdd vss inp inn vcm vcmi vrefp vrefn s2p s2n v1p v1n v2p v2n
+ x2p_t x2p_b x2n_t x2n_b cvp_t cvp_b cvn_t cvn_b dap_t dap_b dan_t dan_b dbp_t dbp_b dbn_t dbn_b hp_t hp_b hn_t hn_b
+ ph1 ph1d ph1db ph2 ph2b ph2l ph2w d1p d1pb d1n d1nb d1z l1p l1pb l1n l1nb l1z
+ dap dapb dan danb daz dbp dbpb dbn dbnb dbz rst
+ q2ap q2an q2bp q2bn q2cp q2cn q2dp q2dn stage2

* quantiser 1, thermometer code
xcmp1l vdd vss stb1 q1lp q1ln y1_0 y1_0b comparator
xcmp1h vdd vss stb1 q1hp q1hn y1_1 y1_1b comparator

* quantiser 2
xcmp2a vdd vss stb2 q2ap q2an y2_0 y2_0b comparator
xcmp2b vdd vss stb2 q2bp q2bn y2_1 y2_1b comparator
xcmp2c vdd vss stb2 q2cp q2cn y2_2 y2_2b comparator
xcmp2d vdd vss stb2 q2dp q2dn y2_3 y2_3b comparator

* DAC 1, its copy for C_x2 in the DAC-2 window, and the two halves of DAC 2
xdac1 vdd vss dac1 y1_0 y1_0b y1_1 y1_1b d1p d1pb d1n d1nb d1z dacdrv
xdac1l vdd vss dac2 y1_0 y1_0b y1_1 y1_1b l1p l1pb l1n l1nb l1z dacdrv
xdac2a vdd vss dac2 y2_1 y2_1b y2_2 y2_2b dap dapb dan danb daz dacdrv
xdac2b vdd vss dac2 y2_0 y2_0b y2_3 y2_3b dbp dbpb dbn dbnb dbz dacdrv
.ends mash
