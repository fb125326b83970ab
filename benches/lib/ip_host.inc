* SUPPLIES
vip vdd_ip 0 {vdd}                  $ the IP alone, so that its current is the figure
vbench vdd_bench 0 {vdd}            $ host drivers and clock buffers

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 0.3u 2n 2n 248n 500n)
rclk clk_src clk_in 1k
xclk clk_in 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2

* SAMPLE CLOCK
* It feeds only the logic, so it stays digital and never forces the analog timestep.
aclk 0 clk_s sample_clock
.model sample_clock d_osc cntl_array=[-1 1] freq_array=[32Meg 32Meg] init_phase=90

* HOST PINS
* sample stays high past idle, so a second wake-up from a held level would show.
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
ven en_src 0 pwl(0 0 0.4u 0 0.402u {vdd})
vsmp smp_src 0 pwl(0 0 1u 0 1.002u {vdd})
xrst rst_src 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1
xen en_src 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_1
xsmp smp_src 0 0 vdd_bench vdd_bench sample sky130_fd_sc_hd__buf_1

* DUT
xip vdd_ip 0 rst_n enable sample clk_ref clk_s idle q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 habitat_probe
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cidle idle 0 5f
