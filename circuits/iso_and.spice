.subckt iso_and vdd vss iso a y

* NAND
* With iso low the pull-down stack is open whatever a does, so a floating
* or slowly falling a can draw no current from vdd.
XMPA nand a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, above minimum L for low leakage
XMPI nand iso vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, above minimum L for low leakage
XMNA nand a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, leaks 1/500 of minimum L at ff_hot
XMNI stack iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, off while asleep

* OUTPUT
XMPY y nand vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the one device off while asleep, twice the NMOS for edges
XMNY y nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds y low while asleep

.ends iso_and
