logic_smoke: hp_cosim alone with a square-wave ctrl of known period

.param period=7.3u np=8 fclk=32e6
.csparam code_ideal={np*period*fclk}

* CONVERSION LOGIC
.model hp_cosim_model d_cosim simulation="$ROOT/build/cosim/hp_cosim.so"
a_logic [clk rst_sw_n_d enable_d ctrl_d]
+ [done_d store_d overflow_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  comp_en_d set_tri_d startup_d power_up_d] hp_cosim_model

* SAMPLE CLOCK
aclock 0 clk sample_clock
.model sample_clock d_osc cntl_array=[-1 1] freq_array=[32Meg 32Meg]

* STIMULUS
vdd vdd 0 {vdd}
vrst rst_sw_n 0 pwl 0 0 1u 0 1.01u {vdd}
venable enable 0 {vdd}
vctrl ctrl 0 pulse {vdd} 0 3.17u 5n 5n {period/2-5n} {period}

a_in [rst_sw_n enable ctrl] [rst_sw_n_d enable_d ctrl_d] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=1.0

* OUTPUTS
a_out [done_d store_d overflow_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d power_up_d]
+ [done store overflow c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 power_up] from_logic
.model from_logic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
save done store overflow power_up c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 10n 120u
meas tran t_done when v(done)=0.5 rise=1
meas tran t_power_up when v(power_up)=0.5 rise=1
let weighted = (v(c0) gt 0.5) + 2 * (v(c1) gt 0.5) + 4 * (v(c2) gt 0.5) + 8 * (v(c3) gt 0.5)
+ + 16 * (v(c4) gt 0.5) + 32 * (v(c5) gt 0.5) + 64 * (v(c6) gt 0.5) + 128 * (v(c7) gt 0.5)
+ + 256 * (v(c8) gt 0.5) + 512 * (v(c9) gt 0.5) + 1024 * (v(c10) gt 0.5) + 2048 * (v(c11) gt 0.5)
meas tran code find weighted at=119u
meas tran overflow find v(overflow) at=119u
let code_error_lsb = code - code_ideal
echo "code = $&code"
echo "overflow = $&overflow"
echo "code_ideal = $&code_ideal"
echo "code_error_lsb = $&code_error_lsb"
let done_us = t_done * 1e6
echo "done_us = $&done_us"
.endc
.end
