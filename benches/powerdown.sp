habitat-probe power-down current after a conversion
.include $ROOT/circuits/hp_analog.spice
.include $ROOT/circuits/habitat_probe.spice
.include $ROOT/benches/lib/ip_host.inc

.tran 5n 160u 0 50n

.control
save v(idle) i(vip) v(xip.vdd_sw)
run

* The window opens 40 us after idle rises, once the bias filters and vdd_sw have decayed.
meas tran t_idle when v(idle)=0.9 rise=1 from=2u
let from = t_idle + 40u
let to = t_idle + 60u
meas tran i_vdd avg i(vip) from=$&from to=$&to
meas tran vdd_sw_end find v(xip.vdd_sw) at=$&to
let current_na = -i_vdd * 1e9
let idle_us = t_idle * 1e6
echo "idle_us = $&idle_us"
echo "vdd_sw_end = $&vdd_sw_end"
echo "current_na = $&current_na"

* The supply current over the run, for the datasheet's power-down plot
let idle = v(idle)
let supply_na = -i(vip) * 1e9
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat idle supply_na
.endc
.end
