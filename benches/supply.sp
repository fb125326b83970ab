habitat-probe oscillator period at 1.62, 1.8 and 1.98 V
.include $ROOT/circuits/hp_analog.spice

.param supply = {vdd}

* SUPPLIES
* vdd_sw is tied to vdd because the header that feeds it drops only millivolts.
vip vdd_a 0 {supply}
vsw vdd_a vdd_sw_a 0
vbench vdd_bench 0 {supply}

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

xana vdd_a vdd_sw_a 0 clk_ref power_up startup set_tri comp_en ctrl hp_analog
cctrl ctrl 0 10f                    $ synchroniser input and wire

.tran 2n 70u 0 4n

.control
save v(ctrl)

* One run per supply. Each period is the mean of the fourth and fifth, after the bias has settled.
alterparam supply = 1.62
reset
run
meas tran t_start when v(ctrl)=0.8 fall=4
meas tran t_stop when v(ctrl)=0.8 fall=6
let period = (t_stop - t_start) / 2
set period_low = "$&period"

alterparam supply = 1.8
reset
run
meas tran t_start when v(ctrl)=0.8 fall=4
meas tran t_stop when v(ctrl)=0.8 fall=6
let period = (t_stop - t_start) / 2
set period_typical = "$&period"

alterparam supply = 1.98
reset
run
meas tran t_start when v(ctrl)=0.8 fall=4
meas tran t_stop when v(ctrl)=0.8 fall=6
let period = (t_stop - t_start) / 2
set period_high = "$&period"

let low = $period_low
let typical = $period_typical
let high = $period_high
let worst = abs(low - typical)
if abs(high - typical) > worst
  let worst = abs(high - typical)
end
let change = 100 * worst / typical
let period_low_us = low * 1e6
let period_typical_us = typical * 1e6
let period_high_us = high * 1e6
echo "period_low_us = $&period_low_us"
echo "period_typical_us = $&period_typical_us"
echo "period_high_us = $&period_high_us"
echo "period_change_pct = $&change"
.endc
.end
