integrator: charge, discharge, reference mux and pre-charge into 800 fF

* Clamp levels follow the corner (keyed on the supply), in place of clamp_ref
.param va_level={vdd < 1.7 ? 0.95 : (vdd > 1.9 ? 0.6 : 0.8)}
.param vb_level={vdd < 1.7 ? 0.5 : (vdd > 1.9 ? 0.25 : 0.35)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vpu pu_src 0 {vdd}
Rpu pu_src pu 1k
Vpub pu_b_src 0 0
Rpub pu_b_src pu_b 1k

* BIAS STAND-IN
* ptat_core is switched-capacitor, so the bench copies I_PTAT (64 nA at 300 K) into diode-connected unit devices
Bbias_n vdd vbn_in I={64n*(temper+273.15)/300}
Vbias_n vbn_in vbn 0
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_nc vdd vbnc I={64n*(temper+273.15)/300}
Xbias_nc vbnc vbnc vbnc_mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_ncb vbnc_mid vbnc_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_p vbp 0 I={64n*(temper+273.15)/300}
Xbias_p vbp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_pc vbp vbpc vbp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bbias_c vbpc 0 I={64n*(temper+273.15)/300}
Xbias_c1 vbpc_mid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbias_c2 vbpc vbpc vbpc_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cbias_p vbp 0 1.2p
Cbias_n vbn 0 1.2p

* CLAMP LEVELS AND BUFFERS
Va va 0 {va_level}
Vb vb 0 {vb_level}
Xbuf_a vdd 0 pu pu_b vbn vbnc va va_buf ota_buffer_n
Xbuf_b vdd 0 pu pu_b vbp vb vb_buf ota_buffer_p
Cw_a va_buf 0 20f
Cw_b vb_buf 0 20f

* CONTROL: pre-charge to 2 us, charge to 10 us, discharge to 18 us
Vset set_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rset set_src set_tri 1k
Vchg chg_src 0 pwl(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0)
Rchg chg_src chg 1k

* DEVICE UNDER TEST
Vint vdd_int 0 {vdd}
Xint vdd_int 0 pu pu_b vbp vbpc vbn chg set_tri va_buf vb_buf vtri vref integrator
Cosc vtri 0 800f
Cw_tri vtri 0 15f
Cref vref 0 30f

.control
save i(vint) i(vbias_n) v(vtri) v(vref) v(va_buf) v(vb_buf) i(vdd) v(xint.src) v(xint.snk) v(xint.dummy_p) v(xint.dummy_n) v(xint.src_mid) v(vdd)
tran 5n 18u

* pre-charge
meas tran pre_vtri find v(vtri) at=1.9u
meas tran pre_vb find v(vb_buf) at=1.9u
let precharge_error_mv = (pre_vtri - pre_vb)*1000
echo "precharge_error_mv = $&precharge_error_mv"

* slews, low and high in the range
meas tran u1 find v(vtri) at=3u
meas tran u2 find v(vtri) at=4u
meas tran u3 find v(vtri) at=8u
meas tran u4 find v(vtri) at=9u
meas tran d1 find v(vtri) at=11u
meas tran d2 find v(vtri) at=12u
meas tran d3 find v(vtri) at=16u
meas tran d4 find v(vtri) at=17u
meas tran iptat find i(vbias_n) at=1u
let slew_ideal = iptat/815f/1e6
let slew_up_low = u2 - u1
let slew_up_high = u4 - u3
let slew_down_high = d1 - d2
let slew_down_low = d3 - d4
echo "slew_ideal_v_per_us = $&slew_ideal"
echo "slew_up_v_per_us = $&slew_up_low"
echo "slew_down_v_per_us = $&slew_down_low"
let up_droop = (slew_up_high/slew_up_low - 1)*100
let down_droop = (slew_down_low/slew_down_high - 1)*100
let match = (slew_up_low/slew_down_low - 1)*100
echo "slew_up_droop_pct = $&up_droop"
echo "slew_down_droop_pct = $&down_droop"
echo "slew_match_pct = $&match"

* reference mux
meas tran r_up find v(vref) at=9.9u
meas tran a_up find v(va_buf) at=9.9u
meas tran r_dn find v(vref) at=17.9u
meas tran b_dn find v(vb_buf) at=17.9u
let vref_a_mv = (r_up - a_up)*1000
let vref_b_mv = (r_dn - b_dn)*1000
echo "vref_error_a_mv = $&vref_a_mv"
echo "vref_error_b_mv = $&vref_b_mv"
meas tran t_sw when v(vref)=0.5*(r_up+r_dn) fall=1 from=10u
let vref_settle_ns = (t_sw - 10u)*1e9
echo "vref_switch_ns = $&vref_settle_ns"

* headroom at the top and bottom of the swing
meas tran top max v(vtri) from=2u to=10.5u
meas tran bot min v(vtri) from=10u to=18u
meas tran src_top find v(xint.src) at=9.9u
meas tran mid_top find v(xint.src_mid) at=9.9u
meas tran snk_bot find v(xint.snk) at=17.9u
let vdd0 = v(vdd)[0]
let src_sd = vdd0 - mid_top
let casc_sd = mid_top - src_top
echo "vtri_top = $&top"
echo "vtri_bottom = $&bot"
echo "source_vsd_v = $&src_sd"
echo "cascode_vsd_v = $&casc_sd"
echo "sink_vds_v = $&snk_bot"
meas tran dum_p avg v(xint.dummy_p) from=11u to=18u
meas tran dum_n avg v(xint.dummy_n) from=3u to=10u
echo "dummy_p_v = $&dum_p"
echo "dummy_n_v = $&dum_n"

meas tran idd avg i(vint) from=3u to=18u
let supply_ua = -idd*1e6
echo "supply_current_ua = $&supply_ua"
.endc
.end
