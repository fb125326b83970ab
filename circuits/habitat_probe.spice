.subckt habitat_probe vdd vss rst_n enable sample clk_ref clk_s idle
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12

* ALWAYS-ON CONTROL
xaon vdd vss rst_n enable sample done idle vdd_sw rst_sw_n iso aon_ctrl

* CONVERSION LOGIC
* hp_logic runs on vdd_sw. The bridges stand for its input and output pins,
* and the buffers on vdd_sw for its own output drivers.
.model hp_cosim_model d_cosim simulation="$ROOT/build/cosim/hp_cosim.so"
.model hp_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model hp_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
a_in [rst_sw_n enable ctrl] [rst_sw_n_d enable_d ctrl_d] hp_logic_in
a_logic [clk_s rst_sw_n_d enable_d ctrl_d]
+ [done_d store_d overflow_d code11_d code10_d code9_d code8_d code7_d code6_d
+  code5_d code4_d code3_d code2_d code1_d code0_d comp_en_d set_tri_d startup_d power_up_d] hp_cosim_model
a_out [done_d store_d overflow_d code11_d code10_d code9_d code8_d code7_d code6_d
+  code5_d code4_d code3_d code2_d code1_d code0_d comp_en_d set_tri_d startup_d power_up_d]
+ [done_pin store_pin overflow_pin code11_pin code10_pin code9_pin code8_pin code7_pin code6_pin
+  code5_pin code4_pin code3_pin code2_pin code1_pin code0_pin comp_en_pin set_tri_pin startup_pin power_up_pin] hp_logic_out
xdrv_done done_pin vss vss vdd_sw vdd_sw done_sw sky130_fd_sc_hd__buf_1
xdrv_store store_pin vss vss vdd_sw vdd_sw store_sw sky130_fd_sc_hd__buf_1
xdrv_overflow overflow_pin vss vss vdd_sw vdd_sw overflow_sw sky130_fd_sc_hd__buf_1
xdrv_code11 code11_pin vss vss vdd_sw vdd_sw code11_sw sky130_fd_sc_hd__buf_1
xdrv_code10 code10_pin vss vss vdd_sw vdd_sw code10_sw sky130_fd_sc_hd__buf_1
xdrv_code9 code9_pin vss vss vdd_sw vdd_sw code9_sw sky130_fd_sc_hd__buf_1
xdrv_code8 code8_pin vss vss vdd_sw vdd_sw code8_sw sky130_fd_sc_hd__buf_1
xdrv_code7 code7_pin vss vss vdd_sw vdd_sw code7_sw sky130_fd_sc_hd__buf_1
xdrv_code6 code6_pin vss vss vdd_sw vdd_sw code6_sw sky130_fd_sc_hd__buf_1
xdrv_code5 code5_pin vss vss vdd_sw vdd_sw code5_sw sky130_fd_sc_hd__buf_1
xdrv_code4 code4_pin vss vss vdd_sw vdd_sw code4_sw sky130_fd_sc_hd__buf_1
xdrv_code3 code3_pin vss vss vdd_sw vdd_sw code3_sw sky130_fd_sc_hd__buf_1
xdrv_code2 code2_pin vss vss vdd_sw vdd_sw code2_sw sky130_fd_sc_hd__buf_1
xdrv_code1 code1_pin vss vss vdd_sw vdd_sw code1_sw sky130_fd_sc_hd__buf_1
xdrv_code0 code0_pin vss vss vdd_sw vdd_sw code0_sw sky130_fd_sc_hd__buf_1
xdrv_comp_en comp_en_pin vss vss vdd_sw vdd_sw comp_en_sw sky130_fd_sc_hd__buf_1
xdrv_set_tri set_tri_pin vss vss vdd_sw vdd_sw set_tri_sw sky130_fd_sc_hd__buf_1
xdrv_startup startup_pin vss vss vdd_sw vdd_sw startup_sw sky130_fd_sc_hd__buf_1
xdrv_power_up power_up_pin vss vss vdd_sw vdd_sw power_up_sw sky130_fd_sc_hd__buf_1

* ISOLATION
xiso_done vdd vss iso done_sw done iso_and
xiso_store vdd vss iso store_sw store iso_and
xiso_overflow vdd vss iso overflow_sw d12 iso_and
xiso_code11 vdd vss iso code11_sw d11 iso_and
xiso_code10 vdd vss iso code10_sw d10 iso_and
xiso_code9 vdd vss iso code9_sw d9 iso_and
xiso_code8 vdd vss iso code8_sw d8 iso_and
xiso_code7 vdd vss iso code7_sw d7 iso_and
xiso_code6 vdd vss iso code6_sw d6 iso_and
xiso_code5 vdd vss iso code5_sw d5 iso_and
xiso_code4 vdd vss iso code4_sw d4 iso_and
xiso_code3 vdd vss iso code3_sw d3 iso_and
xiso_code2 vdd vss iso code2_sw d2 iso_and
xiso_code1 vdd vss iso code1_sw d1 iso_and
xiso_code0 vdd vss iso code0_sw d0 iso_and
xiso_comp_en vdd vss iso comp_en_sw comp_en iso_and
xiso_set_tri vdd vss iso set_tri_sw set_tri iso_and
xiso_startup vdd vss iso startup_sw startup iso_and
xiso_power_up vdd vss iso power_up_sw power_up iso_and

* CODE REGISTER
xreg vdd vss rst_n store d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 code_register

* ANALOG
xana vdd vdd_sw vss clk_ref power_up startup set_tri comp_en ctrl hp_analog

.ends habitat_probe
