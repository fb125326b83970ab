clamp_sweep: V_X and the buffered clamp difference of the real core over temperature

* SUPPLIES
vcore vdd_core 0 {vdd}
vclamp vdd_clamp 0 {vdd}
vbufa vdd_bufa 0 {vdd}
vbufb vdd_bufb 0 {vdd}
vsw vdd_sw 0 {vdd}
vprobe vdd_probe 0 {vdd}
vbench vbench 0 {vdd}

* CONTROLS
vpu pu 0 {vdd}
vpub pu_b 0 0
vstart startup 0 pwl(0 0 10n 0 11n {vdd} 1.01u {vdd} 1.011u 0)
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
xclk clk_in 0 0 vbench vbench clk_ref sky130_fd_sc_hd__buf_2

* BLOCKS
xnoc vdd_sw 0 pu clk_ref phi1 phi1_b phi2 phi2_b noc
xcap c_ref c_osc c_f 0 cap_array
xcore vdd_core 0 pu pu_b startup phi1 phi1_b phi2 phi2_b c_ref c_f vbp vbpc vbn vbnc ptat_core
xclamp vdd_clamp 0 pu pu_b vbp vbpc va vb clamp_ref
xbufa vdd_bufa 0 pu pu_b vbn vbnc va va_buf ota_buffer_n
xbufb vdd_bufb 0 pu pu_b vbp vb vb_buf ota_buffer_p

* LOADS
* The reference mux and comparator input on each buffer, wire on the clamps.
cla va_buf 0 50f
clb vb_buf 0 50f
cwa va 0 10f
cwb vb 0 10f
rosc c_osc 0 1g

* UNIT COPY
xpu pu_m vbp vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuc pu_d vbpc pu_m vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpunit pu_d 0 0.8

.save v(va) v(vb) v(va_buf) v(vb_buf) v(c_f) i(vpunit) i(vclamp) i(vbufa) i(vbufb)

.control
tran 4n 50u

* FINAL VALUES, 20 REFERENCE CYCLES
let t_end = 50.01e-6
let t_avg = t_end - 20*500e-9
meas tran ip avg i(vpunit) from=$&t_avg to=$&t_end
meas tran vx_avg avg v(c_f) from=$&t_avg to=$&t_end
meas tran va_avg avg v(va) from=$&t_avg to=$&t_end
meas tran vb_avg avg v(vb) from=$&t_avg to=$&t_end
meas tran vabuf_avg avg v(va_buf) from=$&t_avg to=$&t_end
meas tran vbbuf_avg avg v(vb_buf) from=$&t_avg to=$&t_end
meas tran iclamp avg i(vclamp) from=$&t_avg to=$&t_end
meas tran ibufa avg i(vbufa) from=$&t_avg to=$&t_end
meas tran ibufb avg i(vbufb) from=$&t_avg to=$&t_end

* FIGURES
let i_ptat_na = 1e9*ip
let vx_mv = 1e3*vx_avg
let vab = va_avg - vb_avg
let vab_buf = vabuf_avg - vbbuf_avg
let ratio = vab_buf/vx_avg
let offset_n_mv = 1e3*(vabuf_avg - va_avg)
let offset_p_mv = 1e3*(vbbuf_avg - vb_avg)
let i_clamp_na = -1e9*iclamp
let i_bufa_ua = -1e6*ibufa
let i_bufb_ua = -1e6*ibufb
echo "i_ptat_na = $&i_ptat_na"
echo "vx_mv = $&vx_mv"
echo "va = $&va_avg"
echo "vb = $&vb_avg"
echo "va_buf = $&vabuf_avg"
echo "vb_buf = $&vbbuf_avg"
echo "vab = $&vab"
echo "vab_buf = $&vab_buf"
echo "ratio = $&ratio"
echo "offset_n_mv = $&offset_n_mv"
echo "offset_p_mv = $&offset_p_mv"
echo "i_clamp_na = $&i_clamp_na"
echo "i_bufa_ua = $&i_bufa_ua"
echo "i_bufb_ua = $&i_bufb_ua"
.endc
.end
