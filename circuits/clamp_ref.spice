.subckt clamp_ref vdd vss pu pu_b vbp vbpc va vb

* FEEDS
XPA pam vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of I_PTAT
XPAC va vbpc pam vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XPB pbm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBC vb vbpc pbm vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMP PAIR
* Each n-well sits on its own source, so the body effect cannot pull the two apart.
XCA vss vss va va sky130_fd_pr__pfet_01v8 w=5.1 l=0.35 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ W/L 14.6 sets how far into moderate inversion va runs, and with it the curvature that offsets V_X's
XCB vss vss vb vb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 4 holds the lvt threshold up, so vb stays over 0.25 V at ff_hot

* POWER DOWN
XOFF1 vbp pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias gates to their off rails
XOFF2 vbpc pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 va pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outputs held low, so no buffer input floats
XOFF4 vb pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clamp_ref
