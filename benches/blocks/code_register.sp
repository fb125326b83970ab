code_register: store of two patterns, reset to all ones, leakage asleep

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

.csparam pattern_a=5812 pattern_b=2379
.csparam supply={vdd}
.csparam all_ones=8191

* STIMULUS
* pattern A is stored at 3 us, B at 7 us, A again at 13 us; d is held at
* zero outside the loads, as the isolation does while the logic sleeps
vrst rst_n_src 0 pwl 0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd}
+ 30u {vdd} 30.001u 0 31u 0 31.001u {vdd}
vstore store_src 0 pwl 0 0 3u 0 3.001u {vdd} 3.031u {vdd} 3.032u 0
+ 7u 0 7.001u {vdd} 7.031u {vdd} 7.032u 0 13u 0 13.001u {vdd} 13.031u {vdd} 13.032u 0
vd0 d0_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd1 d1_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd2 d2_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd3 d3_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd4 d4_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd5 d5_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd6 d6_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd7 d7_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd8 d8_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd9 d9_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd10 d10_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0
vd11 d11_src 0 pwl 0 0 2u 0 2.001u 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0 12u 0 12.001u 0 14u 0 14.001u 0
vd12 d12_src 0 pwl 0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 9u 0 9.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0

* Bench buffers sit on their own supply.
xb_rst rst_n_src 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1
xb_store store_src 0 0 vdd_bench vdd_bench store sky130_fd_sc_hd__buf_1
xb_d0 d0_src 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_1
xb_d1 d1_src 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_1
xb_d2 d2_src 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_1
xb_d3 d3_src 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_1
xb_d4 d4_src 0 0 vdd_bench vdd_bench d4 sky130_fd_sc_hd__buf_1
xb_d5 d5_src 0 0 vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_1
xb_d6 d6_src 0 0 vdd_bench vdd_bench d6 sky130_fd_sc_hd__buf_1
xb_d7 d7_src 0 0 vdd_bench vdd_bench d7 sky130_fd_sc_hd__buf_1
xb_d8 d8_src 0 0 vdd_bench vdd_bench d8 sky130_fd_sc_hd__buf_1
xb_d9 d9_src 0 0 vdd_bench vdd_bench d9 sky130_fd_sc_hd__buf_1
xb_d10 d10_src 0 0 vdd_bench vdd_bench d10 sky130_fd_sc_hd__buf_1
xb_d11 d11_src 0 0 vdd_bench vdd_bench d11 sky130_fd_sc_hd__buf_1
xb_d12 d12_src 0 0 vdd_bench vdd_bench d12 sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xreg vdd 0 rst_n store d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 code_register

* PIN LOADS
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f

.control
save rst_n store q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vsupply#branch
tran 50n 50u
let half = supply / 2
let word = 1 * (v(q0) gt half) + 2 * (v(q1) gt half) + 4 * (v(q2) gt half) + 8 * (v(q3) gt half)
+ + 16 * (v(q4) gt half) + 32 * (v(q5) gt half) + 64 * (v(q6) gt half) + 128 * (v(q7) gt half)
+ + 256 * (v(q8) gt half) + 512 * (v(q9) gt half) + 1024 * (v(q10) gt half) + 2048 * (v(q11) gt half)
+ + 4096 * (v(q12) gt half)
meas tran after_reset find word at=1.5u
meas tran stored_a find word at=4.5u
meas tran held_a find word at=6.5u
meas tran stored_b find word at=8.5u
meas tran held_b find word at=9.9u
meas tran reset_b find word at=10.5u
meas tran stored_a_again find word at=14.5u
meas tran reset_a find word at=31.5u

* leakage asleep, with a pattern held and with all ones
meas tran supply_pattern avg vsupply#branch from=20u to=30u
meas tran supply_ones avg vsupply#branch from=40u to=50u
let leak_pattern_na = -supply_pattern * 1e9
let leak_ones_na = -supply_ones * 1e9
let leak_na = max(leak_pattern_na, leak_ones_na)

* words are interpolated, so they are compared within half a count
let pattern_ok = (abs(stored_a - pattern_a) lt 0.5) * (abs(held_a - pattern_a) lt 0.5)
+ * (abs(stored_b - pattern_b) lt 0.5) * (abs(held_b - pattern_b) lt 0.5)
+ * (abs(stored_a_again - pattern_a) lt 0.5)
let reset_ok = (abs(after_reset - all_ones) lt 0.5) * (abs(reset_b - all_ones) lt 0.5)
+ * (abs(reset_a - all_ones) lt 0.5)

echo "after_reset = $&after_reset"
echo "stored_a = $&stored_a"
echo "stored_b = $&stored_b"
echo "reset_b = $&reset_b"
echo "pattern_ok = $&pattern_ok"
echo "reset_ok = $&reset_ok"
echo "leak_pattern_na = $&leak_pattern_na"
echo "leak_ones_na = $&leak_ones_na"
echo "leak_na = $&leak_na"
.endc
.end
