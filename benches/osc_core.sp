habitat-probe osc_core alone, with schematic clamps, buffers and clock phases: settled oscillator period
.include $ROOT/circuits/noc.spice
.include $ROOT/circuits/clamp_ref.spice
.include $ROOT/circuits/ota_buffer_n.spice
.include $ROOT/circuits/ota_buffer_p.spice

* SUPPLIES
vip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.3u 2n 2n 248n 500n)
rclk clk_src clk_in 1k
xclk clk_in 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2

* CONTROL AS THE LOGIC SEQUENCES IT
vpu pu_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vst st_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0)
vset set_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 10.56u {vdd} 10.562u 0)
vcmp cmp_src 0 pwl(0 0 10.5u 0 10.502u {vdd})
xpu pu_src 0 0 vdd_bench vdd_bench pu sky130_fd_sc_hd__buf_1
xpub pu_src 0 0 vdd_bench vdd_bench pu_b sky130_fd_sc_hd__inv_1
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcmp cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

* CORE AND ITS FIXTURES
xnoc vdd 0 pu clk_ref phi1 phi1_b phi2 phi2_b noc
xcore vdd vdd 0 pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core
xclamp vdd 0 pu pu_b vbp vbpc va vb clamp_ref
xbufa vdd 0 pu pu_b vbn vbnc va va_buf ota_buffer_n
xbufb vdd 0 pu pu_b vbp vb vb_buf ota_buffer_p
xload chg 0 0 vdd vdd chg_b sky130_fd_sc_hd__inv_1   $ stands in for hp_analog's ctrl driver

.tran 2n 75u 0 4n

.control
save v(chg) v(vtri)
run

* TABLE FOR THE POST SCRIPT
let chg = v(chg)
let vtri = v(vtri)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata osc_core.dat chg vtri
.endc
.end
