.subckt ptat_core vdd vss pu pu_b startup phi1 phi1_b phi2 phi2_b c_ref c_f vbp vbpc vbn vbnc

* PMOS MIRROR
XP0 p0m vbp_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, the size every block mirrors
XP0C na vbpc p0m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XP1 p1m vbp_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1C vbp_core vbpc p1m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR
* N0 is diode-connected through its cascode, and both cascodes sit on vbn_core. A plain N0 diode would
* need vbp near 0.6 V, but the mirror leaves only 0.45 V at ss_cold. N1's bulk stays on vss.
XN0 m0 na vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 um2 holds the pair offset near 0.5 mV
XN1_0 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one N0 unit of eight, K = 8
XN1_1 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_2 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_3 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_4 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_5 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_6 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1_7 nd na c_f vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN0C na vbn_core m0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short, so N0 keeps about 0.15 V of V_DS
XN1C_0 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight units need less V_GS, which makes up for V_X and matches the V_DS of N0 and N1
XN1C_1 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_2 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_3 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_4 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_5 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_6 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1C_7 vbp_core vbn_core nd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SWITCHED CAPACITOR
XS1 c_ref phi1 c_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 600 fF settles in a few ns
XS1D c_f phi1_b c_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy takes back the channel charge
XS1DR c_ref phi1_b c_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes back the charge XS1 leaves on c_ref; L = 0.43 rather than 0.5 flattens I_PTAT over the supply at all three corners
XS2 c_ref phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2D c_ref phi2_b c_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy

* CASCODE BIAS
XPD0 pd1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a 48 um long diode at I_PTAT gives the mirrors 0.25 to 0.5 V of V_DS
XPD1 pd2 vbpc pd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 vbpc vbpc pd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQ vbpc vbn_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink on vbn_core, because it carries a tenth of the 2 MHz ripple on na, and the full I_PTAT lets vbpc settle with the core

* CORE NMOS BIAS
XP2 vbnc vbp_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ uncascoded, because two NMOS gate drops leave no room for a cascode at ss_cold
XNB vbn_core vbn_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink device
XNBC vbnc vbnc vbn_core vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps vbnc near 1.2 V at ss_cold, and a unit cascoded copy still sees about vbn - 0.15 V

* FILTERS
XCP vbp_core vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF
XCN vbn_core vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF

* OUTPUT BIAS
* N1's current follows the V_X sawtooth on c_f, and the pair cascodes kick vbn_core at every phi1,
* so the copies in other blocks never see vbp_core or vbn_core. vbp passes a low-pass, and vbn is a
* diode fed by a cascoded copy of the filtered vbp.
XRP1 vbp_core pu vbp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with XRP2, 0.2 to 0.45 Mohm into the copies' 1.7 pF of gate; twice that held the copies 0.2% high at 20 us, ff_hot
XRP2 vbp_mid pu vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 p3m vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy
XP3C vbn vbpc p3m vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode, so the sink copies hold their ratio to the source copies over the supply
XNO vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink device
XCNO vbn vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF

* START-UP
* A 5 fF switched capacitor pulls kick0 up with about 10 nA while the clock runs. Once the core
* conducts, XNDET sinks a quarter of I_PTAT and holds kick0 low. The pump needs phi1 and phi2, so
* the core starts only while clk_ref runs.
XPS1 pump phi2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 kick0 phi1 pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCPUMP pump vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF, small because the pump never stops
XNDET kick0 na vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of N0 outruns the pump by two to one
XNKOFF kick0 pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKICK kick0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ a few pump strokes to trip, and each stroke moves kick0 by about 0.25 V
XKP1 kick1 kick0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up puts the trip point near 0.5 V
XKN1 kick1 kick0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2 kick kick1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 kick kick1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST1 vbp_core kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 4 limits the kick to a few uA
XST2 vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST3 c_f kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties C_F, so V_X does not hold the core down after the kick
XSK1 vbp_core startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK2 vbpc startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK3 c_f startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER DOWN
XOFF1 vbp_core pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 vbpc pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 m0 pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF4 na pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF5 vbn_core pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF6 vbnc pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF7 c_f pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF8 vbp pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF9 vbn pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ptat_core
