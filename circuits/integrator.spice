.subckt integrator vdd vss pu pu_b vbp vbpc vbn chg set_tri va_buf vb_buf c_osc vref

* STEERING LOGIC
* hvt and long L, because these gates sit on VDD through power-down.
xchg_ip chg_b chg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchg_in chg_b chg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_p1 up_mid chg_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xup_p2 up set_tri up_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xup_n1 up chg_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_n2 up set_tri vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_ip up_b up vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup_in up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_p1 dn_mid chg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn_p2 dn set_tri dn_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn_n1 dn chg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_n2 dn set_tri vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_ip dn_b dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_in dn_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_p1 pre_b set_tri vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_p2 pre_b pu vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_n1 pre_b set_tri pre_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_n2 pre_mid pu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_ip pre pre_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_in pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS GATING
xbp_pass vbp pu vbp_local vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ vbp is 0.46 V at ss_cold, too low for a PMOS pass
xbp_off vbp_local pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpc_pass vbpc pu vbpc_local vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpc_off vbpc_local pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn_pass vbn pu vbn_local vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn_off vbn_local pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SOURCE
xsrc src_mid vbp_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ unit copy, I_PTAT
xsrc_casc src vbpc_local src_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ unit cascode
xsteer_up c_osc up_b src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsteer_up_half c_osc up c_osc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ half-size dummy cancels the switch charge
xsteer_up_idle dummy_p up src vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_p dummy_p vb_buf vss dummy_p sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ follower on its own well holds the idle drain about 0.35 V above vb

* SINK
xsnk snk vbn_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ unit copy, uncascoded for vb of 0.25 V at ff_hot
xsteer_dn c_osc dn snk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsteer_dn_half c_osc dn_b c_osc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ half-size dummy cancels the switch charge
xsteer_dn_idle dummy_n dn_b snk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhold_n vdd va_buf dummy_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ follower holds the idle drain about 0.35 V below va

* REFERENCE MUX
xref_an va_buf chg vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_ap va_buf chg_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_bn vb_buf chg_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_bp vb_buf chg vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_off vref pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRE-CHARGE
xpre_sn vb_buf pre c_osc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpre_sp vb_buf pre_b c_osc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xosc_off c_osc pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends integrator
