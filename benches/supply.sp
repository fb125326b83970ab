habitat-probe oscillator period at 1.62, 1.8 and 1.98 V
.include $ROOT/circuits/hp_analog.spice

.param supply = {vdd}

.include $ROOT/benches/lib/analog_host.inc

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
