.subckt ota_buffer_n vdd vss pu pu_b vbn vbnc in out

* BIAS GATING
xbias_pass vbn pu vbn_local vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ vbn sits 1 V below pu, so one NMOS passes it
xbias_off vbn_local pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror_off mirror pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_off out pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
xtail1 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ six unit copies, 6 I_PTAT, settle a mux kick in about 0.3 us of the 3 us half period; a wide single device lands in another model bin
xtail2 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
xin_p drain_p in tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58            $ lvt leaves the tail 0.24 V at va of 0.6 V, ff_hot
xin_n out out tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CASCODE
* Only xin_p's drain would follow vdd, through the load diode, so only that side is cascoded. Its gate
* sits on vbnc, which the core builds up from vss, and the pair's offset no longer moves with the supply.
xcas_p mirror vbnc drain_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LOAD
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ lvt keeps the output side saturated at va 0.95 V, 1.62 V
xload_o out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota_buffer_n
