* SUPPLIES
* vdd_sw is tied to vdd because the header that feeds it drops only millivolts.
vip vdd_a 0 {supply}
vsw vdd_a vdd_sw_a 0
vbench vdd_bench 0 {supply}

* ANALOG PATH
* It comes ahead of the bench's kit cells, so a mismatch sample draws as in the model's decks.
xana vdd_a vdd_sw_a 0 clk_ref power_up startup set_tri comp_en ctrl hp_analog
cctrl ctrl 0 10f                    $ synchroniser input and wire

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {supply} 0.3u 2n 2n 248n 500n)
rclk clk_src clk_in 1k
xclk clk_in 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2

* CONTROL AS THE LOGIC SEQUENCES IT
vpu pu_src 0 pwl(0 0 0.5u 0 0.502u {supply})
vst st_src 0 pwl(0 0 0.5u 0 0.502u {supply} 1.5u {supply} 1.502u 0)
vset set_src 0 pwl(0 0 0.5u 0 0.502u {supply} 10.56u {supply} 10.562u 0)
vcmp cmp_src 0 pwl(0 0 10.5u 0 10.502u {supply})
xpu pu_src 0 0 vdd_bench vdd_bench power_up sky130_fd_sc_hd__buf_1
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcmp cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1
