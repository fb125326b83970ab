bias: ptat_core, cap_array, clamp_ref and noc settling from wake-up

* SUPPLIES
* Each block has its own source of the same value so that its current can be read apart.
vcore vdd_core 0 {vdd}
vclamp vdd_clamp 0 {vdd}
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

* LOADS
* Buffer inputs on va and vb. C_OSC belongs to the integrator, so it is only tied down here.
cla va 0 50f
clb vb 0 50f
rosc c_osc 0 1g

* UNIT COPIES
xpu pu_m vbp vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuc pu_d vbpc pu_m vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpunit pu_d 0 0.8
xnu nu_m vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnuc nu_d vbnc nu_m 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnunit vdd_probe nu_d 0

.save v(va) v(vb) v(c_f) v(vbp) v(vbpc) v(vbn) v(xcore.vbp_core) v(xcore.vbn_core) i(vpunit) i(vnunit) i(vcore) i(vclamp) i(vsw)

.control
tran 5n 50u

* FINAL VALUES, 20 REFERENCE CYCLES
let t_end = 50.01e-6
let t_avg = t_end - 20*500e-9
meas tran ip avg i(vpunit) from=$&t_avg to=$&t_end
meas tran in avg i(vnunit) from=$&t_avg to=$&t_end
meas tran icore avg i(vcore) from=$&t_avg to=$&t_end
meas tran iclamp avg i(vclamp) from=$&t_avg to=$&t_end
meas tran inoc avg i(vsw) from=$&t_avg to=$&t_end
meas tran va_avg avg v(va) from=$&t_avg to=$&t_end
meas tran vb_avg avg v(vb) from=$&t_avg to=$&t_end
meas tran vx_avg avg v(c_f) from=$&t_avg to=$&t_end
meas tran vbp_avg avg v(vbp) from=$&t_avg to=$&t_end
meas tran vbp_min min v(vbp) from=$&t_avg to=$&t_end
meas tran vbp_max max v(vbp) from=$&t_avg to=$&t_end
meas tran vbn_min min v(vbn) from=$&t_avg to=$&t_end
meas tran vbn_max max v(vbn) from=$&t_avg to=$&t_end
meas tran core_p_min min v(xcore.vbp_core) from=$&t_avg to=$&t_end
meas tran core_p_max max v(xcore.vbp_core) from=$&t_avg to=$&t_end
meas tran core_n_min min v(xcore.vbn_core) from=$&t_avg to=$&t_end
meas tran core_n_max max v(xcore.vbn_core) from=$&t_avg to=$&t_end

* SETTLING
* The last reference cycle whose mean copy current is off the final value by more than 0.1%.
let settle = 0
let k = 0
while k < 99
  let t1 = 10e-9 + k*500e-9
  let t2 = t1 + 500e-9
  meas tran cycle avg i(vpunit) from=$&t1 to=$&t2
  if abs(cycle - ip) > 1e-3*abs(ip)
    let settle = t2
  end
  let k = k + 1
end

* HEADROOM
* |V_DS| - |V_DSAT| at the end of the run, in mV.
let hr_p0 = 1e3*(abs(@m.xcore.xp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp0.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_p0c = 1e3*(abs(@m.xcore.xp0c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp0c.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_p1 = 1e3*(abs(@m.xcore.xp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp1.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_p1c = 1e3*(abs(@m.xcore.xp1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp1c.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_n0 = 1e3*(@m.xcore.xn0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xn0.msky130_fd_pr__nfet_01v8[vdsat])
let hr_n1 = 1e3*(@m.xcore.xn1_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xn1_0.msky130_fd_pr__nfet_01v8[vdsat])
let hr_n0c = 1e3*(@m.xcore.xn0c.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xn0c.msky130_fd_pr__nfet_01v8[vdsat])
let hr_n1c = 1e3*(@m.xcore.xn1c_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xn1c_0.msky130_fd_pr__nfet_01v8[vdsat])
let hr_p2 = 1e3*(abs(@m.xcore.xp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp2.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_p3 = 1e3*(abs(@m.xcore.xp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp3.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_p3c = 1e3*(abs(@m.xcore.xp3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xp3c.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pa = 1e3*(abs(@m.xclamp.xpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclamp.xpa.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pac = 1e3*(abs(@m.xclamp.xpac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclamp.xpac.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pb = 1e3*(abs(@m.xclamp.xpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclamp.xpb.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_pbc = 1e3*(abs(@m.xclamp.xpbc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclamp.xpbc.msky130_fd_pr__pfet_01v8[vdsat]))

* FIGURES
let i_ptat_na = 1e9*ip
let i_nmos_na = 1e9*in
let i_core_na = -1e9*icore
let i_clamp_na = -1e9*iclamp
let i_noc_ua = -1e6*inoc
let vab = va_avg - vb_avg
let vx_mv = 1e3*vx_avg
let ripple_vbp_mv = 1e3*(vbp_max - vbp_min)
let ripple_vbn_mv = 1e3*(vbn_max - vbn_min)
let ripple_core_p_mv = 1e3*(core_p_max - core_p_min)
let ripple_core_n_mv = 1e3*(core_n_max - core_n_min)
let settle_us = 1e6*settle
echo "i_ptat_na = $&i_ptat_na"
echo "i_nmos_na = $&i_nmos_na"
echo "va = $&va_avg"
echo "vb = $&vb_avg"
echo "vab = $&vab"
echo "vx_mv = $&vx_mv"
echo "vbp = $&vbp_avg"
echo "ripple_vbp_mv = $&ripple_vbp_mv"
echo "ripple_vbn_mv = $&ripple_vbn_mv"
echo "ripple_vbp_core_mv = $&ripple_core_p_mv"
echo "ripple_vbn_core_mv = $&ripple_core_n_mv"
echo "settle_us = $&settle_us"
echo "i_core_na = $&i_core_na"
echo "i_clamp_na = $&i_clamp_na"
echo "i_noc_ua = $&i_noc_ua"
echo "hr_p0_mv = $&hr_p0"
echo "hr_p0c_mv = $&hr_p0c"
echo "hr_p1_mv = $&hr_p1"
echo "hr_p1c_mv = $&hr_p1c"
echo "hr_n0_mv = $&hr_n0"
echo "hr_n1_mv = $&hr_n1"
echo "hr_n0c_mv = $&hr_n0c"
echo "hr_n1c_mv = $&hr_n1c"
echo "hr_p2_mv = $&hr_p2"
echo "hr_p3_mv = $&hr_p3"
echo "hr_p3c_mv = $&hr_p3c"
echo "hr_pa_mv = $&hr_pa"
echo "hr_pac_mv = $&hr_pac"
echo "hr_pb_mv = $&hr_pb"
echo "hr_pbc_mv = $&hr_pbc"
.endc
.end
