pull: hp_analog single oscillator periods after wake-up, one supply
.include $ROOT/circuits/hp_analog.spice

* SUPPLIES
vip vdd_a 0 {vdd}
vsw vdd_a vdd_sw_a 0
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
xpu pu_src 0 0 vdd_bench vdd_bench power_up sky130_fd_sc_hd__buf_1
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcmp cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

xana vdd_a vdd_sw_a 0 clk_ref power_up startup set_tri comp_en ctrl hp_analog
cctrl ctrl 0 10f

* At the other benches' 4 ns step and default reltol, the time grid alone scatters single periods
* by up to 0.17% and can hold them at whole reference cycles. A 1 ns step with reltol = 1e-4 leaves
* about 0.03% with every bias line ideal, at about the same run time.
.options reltol=1e-4
.tran 1n 112u 0 1n

.control
save v(ctrl) v(xana.vbp) v(xana.vbn) v(xana.c_f) i(vip)
run

* FALLING CTRL EDGES
* Edges are taken from power_up rising at 0.5 us. A measure that fails keeps its old value, so
* the loop stops at the first edge that does not move forward.
let t_pu = 0.502e-6
let edges = vector(24)
let n = 0
let t_last = 0
let k = 1
while k < 25
  meas tran t_edge when v(ctrl)=0.9 fall=$&k
  if t_edge > t_last
    let edges[n] = t_edge
    let n = n + 1
    let t_last = t_edge
  end
  let k = k + 1
end

* SINGLE PERIODS
* Each period is printed with the start of the period after power_up.
let j = 0
while j < n - 1
  let start_us = 1e6*(edges[j] - t_pu)
  let period_us = 1e6*(edges[j+1] - edges[j])
  echo "period_start_us = $&start_us"
  echo "period_us = $&period_us"
  let j = j + 1
end

* LAST EIGHT PERIODS
let mean8 = (edges[n-1] - edges[n-9])/8
let lo = 1
let hi = 0
let j = n - 9
while j < n - 1
  let p = edges[j+1] - edges[j]
  if p < lo
    let lo = p
  end
  if p > hi
    let hi = p
  end
  let j = j + 1
end
let mean8_us = 1e6*mean8
let scatter_pct = 100*(hi - lo)/mean8
echo "mean8_us = $&mean8_us"
echo "scatter8_pct = $&scatter_pct"

* SETTLING
* The first period from which every later one lies within 0.1% of mean8.
let settle = 0
let j = n - 2
while j >= 0
  let p = edges[j+1] - edges[j]
  if abs(p - mean8) > 1e-3*mean8
    let settle = edges[j+1] - t_pu
    let j = -1
  end
  let j = j - 1
end
let settle_us = 1e6*settle
echo "settle_us = $&settle_us"

* BIAS OVER 20 REFERENCE CYCLES
let t_end = edges[n-1]
let t_avg = t_end - 10e-6
meas tran vx_avg avg v(xana.c_f) from=$&t_avg to=$&t_end
meas tran idd avg i(vip) from=$&t_avg to=$&t_end

* RIPPLE
* Two reference cycles in the middle of a ramp, away from the crossings.
let t_r1 = edges[n-2] + 1e-6
let t_r2 = t_r1 + 1e-6
meas tran vbp_min min v(xana.vbp) from=$&t_r1 to=$&t_r2
meas tran vbp_max max v(xana.vbp) from=$&t_r1 to=$&t_r2
meas tran vbn_min min v(xana.vbn) from=$&t_r1 to=$&t_r2
meas tran vbn_max max v(xana.vbn) from=$&t_r1 to=$&t_r2
let vx_mv = 1e3*vx_avg
let ripple_vbp_mv = 1e3*(vbp_max - vbp_min)
let ripple_vbn_mv = 1e3*(vbn_max - vbn_min)
let i_analog_ua = -1e6*idd
echo "vx_mv = $&vx_mv"
echo "ripple_vbp_mv = $&ripple_vbp_mv"
echo "ripple_vbn_mv = $&ripple_vbn_mv"
echo "i_analog_ua = $&i_analog_ua"
.endc
.end
