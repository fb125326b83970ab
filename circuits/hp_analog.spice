.include $ROOT/circuits/osc_core.spice
.include $ROOT/circuits/osc_core_wires.spice

.subckt hp_analog vdd vdd_sw vss clk_ref power_up startup set_tri comp_en ctrl

* POWER-UP LEVELS
xpub pu_b power_up vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ hvt, on while asleep
xpubn pu_b power_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42         $ long L, off and leaking while asleep
xpup pu pu_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26         $ drives every block's pu gate
xpun pu pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLOCK PHASES
xnoc vdd_sw vss pu clk_ref phi1 phi1_b phi2 phi2_b noc

* OSCILLATOR CORE
xcore vdd vdd_sw vss pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core
xcore_wires vdd vdd_sw vss pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core_wires

* CLAMPS AND BUFFERS
xclamp vdd vss pu pu_b vbp vbpc va vb clamp_ref
xbufa vdd vss pu pu_b vbn vbnc va va_buf ota_buffer_n
xbufb vdd vss pu pu_b vbp vb vb_buf ota_buffer_p

* CTRL DRIVER
xc1p chg_b chg vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ minimum inverter, isolates chg from the logic's input load
xc1n chg_b chg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p ctrl chg_b vdd_sw vdd_sw sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives the synchroniser input and its wire
xc2n ctrl chg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE ESTIMATES
cw_va va vss 10f
cw_vb vb vss 10f
cw_vabuf va_buf vss 20f     $ buffer to the reference mux
cw_vbbuf vb_buf vss 20f     $ buffer to the mux and the pre-charge switch
cw_vbp vbp vss 25f          $ bias runs to every block
cw_vbpc vbpc vss 15f
cw_vbn vbn vss 25f
cw_vbnc vbnc vss 15f
cw_pu pu vss 20f
cw_pub pu_b vss 20f
cw_ctrl ctrl vss 15f
.ends hp_analog
