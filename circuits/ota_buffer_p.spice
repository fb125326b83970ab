.subckt ota_buffer_p vdd vss pu pu_b vbp in out

* BIAS GATING
xbias_pass vbp pu vbp_local vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ vbp is 0.46 V at ss_cold, too low for a PMOS pass
xbias_off vbp_local pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror_off mirror pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_off out pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
xtail1 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ six unit copies, 6 I_PTAT, settle a mux kick in about 0.3 us of the 3 us half period; a wide single device lands in another model bin
xtail2 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
xin_p mirror in tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ lvt with the n-well on vdd, 0.42 V across the pair at vb of 0.25 V, ff_hot
xin_n out out tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MIRROR LOAD
xload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ lvt in weak inversion, about 0.3 V at ff_hot under the pair drain
xload_o out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ota_buffer_p
