.subckt comparator vdd vdd_sw vss pu pu_b comp_en vbn vbp inp inn chg

* ENABLE
xen_p1 en_b pu vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p2 en_b comp_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_n1 en_b pu en_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_n2 en_mid comp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_ip en en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_in en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS GATING
xbn_pass vbn pu vbn_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn_off vbn_gate pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp_pass vbp pu vbp_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ vbp is 0.46 V at ss_cold, too low for a PMOS pass
xbp_off vbp_gate pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOCAL TAIL BIAS
* Each tail mirrors a local diode fed by one unit copy, so the tails' gate area and their
* drain swing at every crossing stay off vbp and vbn, which set the core and the integrator.
xref_p vbn_local vbp_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit copy, I_PTAT
xdiode_tn vbn_local vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same unit as the NMOS tail copies
xref_n vbp_local vbn_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit copy, I_PTAT
xdiode_tp vbp_local vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same short unit as the PMOS tail copies
xbnl_off vbn_local pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpl_off vbp_local pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PREAMP, NMOS PAIR FOR THE VA CROSSING
xtail_n1 tail_n vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four unit copies
xtail_n2 tail_n vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_n3 tail_n vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_n4 tail_n vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_np pd_p inp tail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ short L for speed, offset is trimmed with the clamps
xpair_nn pd_n inn tail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The lvt loads and folds leak about 70 nA each at ff_hot with their gates at the rail, so
* they sit on a local rail that an hvt header cuts while asleep.
xhdr_fold vdd_fold pu_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide, so the rail drops only millivolts at the pair's current
xload_pp pd_p pd_p vdd_fold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_pn pd_n pd_n vdd_fold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfold_a nd_a pd_p vdd_fold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ NMOS pair signal folded onto the common diodes
xfold_b nd_b pd_n vdd_fold vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREAMP, PMOS PAIR FOR THE VB CROSSING
xtail_p1 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ sixteen copies of the short local diode, which keeps the local node fast
xtail_p2 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p3 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p4 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p5 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p6 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p7 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p8 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p9 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p10 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p11 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p12 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p13 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p14 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p15 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p16 tail_p vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_pp nd_b inp tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ n-well on vdd lifts the tail, headroom for vb at 0.25 V
xpair_pn nd_a inn tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_a nd_a nd_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ narrow, keeps nd under 0.5 V so the PMOS pair stays saturated at ff_hot
xdiode_b nd_b nd_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Asleep, the lvt fold devices leak into the diodes, and the gain stage mirrors that leak.
xnd_a_off nd_a pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd_b_off nd_b pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GAIN STAGE
xout_na po nd_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_pd po po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42            $ small, x and po carry less gate, matched by out_pu and s2_p
xout_pu x po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_nb x nd_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp x po vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ holds x within about 0.5 V under po, so it restarts close to the trip point
* x is parked at vdd while disabled. Parked at vss, it let xclamp conduct from vdd
* (33 uA asleep) and chg glitched low when comp_en rose.
xx_off x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND STAGE
xs2_p y x vdd_fold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ copy of out_pu, trips where x equals po
xs2_n y nd_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* y is held low while disabled, so the buffer below sees no floating gate and chg
* starts high when comp_en rises. s2_p sits on the headed rail, because with x parked
* at vdd its lvt leakage would otherwise run through xy_off.
xy_off y en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT BUFFER
* y slews on the s2 current alone. A single gate on it left chg 10 to 20 ns near mid-supply,
* long enough for the reference mux to open both ways and the comparator to turn back.
xbuf1_p yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ high threshold, catches the slow fall of y early
xbuf1_n yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2_p yd yb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ hvt, it holds off vdd while asleep
xbuf2_n yd yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
xchg_p1 chg en vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg_p2 chg yd vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchg_n1 chg yd chg_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg_n2 chg_mid en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
