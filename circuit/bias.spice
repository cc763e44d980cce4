* bias: constant-gm reference with start-up, switched OTA reference mirrors, vcmi buffer
.subckt bias vdd vss eco iota1 iota2 vcmi

* beta-multiplier core, 5 uA a branch
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit: gm/Id 10, sigma(I) 2%
xmc1 vbp vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode: wide W for low Vsg, gives xmp1 the fingers' Vsd
xmn4 n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L against Vds mismatch with xmn3
xmn4c vbp vin n4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: supply sensitivity 15 to 2 %/V
xmp2 p2 vbp rs rs sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4 units, own well against body effect
xmc2 vbn vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, one per unit
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmn4
xr1 vdd rs vss sky130_fd_pr__res_generic_nd w=1 l=179 $ 21 kohm sets 20 uA at tt; n+ diffusion rises with temperature and offsets the mobility at cold

* cascode gate
xmpcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L a quarter of the unit: 0.25 V across the mirrors
xmn5 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn3

* start-up
* The latch powers up with start low (xcst, xcstb), so xmst and xmst2 kick the
* core until the cascoded sensor xms1/xms2 carries current. Then it flips and
* draws nothing but leakage (2 nA at ff_hot).
xmst vbn start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L caps the kick at 3 to 8 uA
xmst2 vbp startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls vbp down so xmn4c gets its gate
xms1 sx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sensor: one unit, beats the keeper
xms2 start vcp sx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sensor cascode: blind while vcp sits at vdd
xmk1 start startb k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, two in series
xmk2 k1 startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper; L=20 has no valid ss model
xmsip startb start vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ LVT works at low vdd; long L cuts leakage to 1 nA
xmsin startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xcst start vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, outweighs the sensor's junction to vdd
xcstb vdd startb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 30 fF, lifts startb with the supply

* mode switch
xmip ecob eco vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmin ecob eco vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xmtn vcs ecob vcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ LVT: the gate conducts at ss_cold, where vcp is 0.74 V
xmtp vcs eco vcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt: LVT leaked 0.3 uA at ff_hot
xmoff vcs ecob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmtn2 vbs ecob vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmtn
xmtp2 vbs eco vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmtp
xmoff2 vbs ecob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* iota1: one unit always on, three switched off with gate and cascode in economy mode
xmf1a f1a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
xmg1a iota1 vcp f1a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, saturated up to 1.0 V out at ss_cold
xmf1b f1b vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three units
xmg1b iota1 vcs f1b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one cascode per unit keeps the 1:4 exact

* iota2
xmf2a f2a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
xmg2a iota2 vcp f2a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmg1a
xmf2b f2b vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three units
xmg2b iota2 vcs f2b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmg1b

* vcmi reference
* An LVT diode at W/L = 8 and the core current sits near its zero-TC point,
* 0.46 to 0.55 V over the corners with no divider from vdd.
xmir rr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit
xmirc vin vcp rr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xmnr vin vin vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of one xmfol finger, same body bias
xmref vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L centres vcmi in 0.44..0.58 V

* flipped voltage follower
xmib x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA: sets the pull-up slew to 1 mV/ns on 40 pF
xmfol x vin vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight replicas at the replica's density
xmsh vcmi x vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vgs near 0.8 V keeps xmfol saturated at ff_hot
xrdamp x xd vss sky130_fd_pr__res_high_po w=1 l=90 $ 30 kohm damps the follower loop
xcdamp xd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF puts the zero at 5 MHz, below the loop's ringing

* decoupling
xmcap vss vcmi vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 pF at 0.46..0.55 V, every corner

.ends bias
