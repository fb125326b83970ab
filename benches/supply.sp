habitat-probe oscillator period at 1.62, 1.8 and 1.98 V
.include $ROOT/circuits/hp_analog.spice

.param supply = {vdd}

.include $ROOT/benches/lib/analog_host.inc

.tran 2n 100u 0 4n

* The default reltol reads the 1.98 V period 0.3% long at ff_hot.
.options reltol=1e-4

.control
save v(vdd_a) v(power_up) v(ctrl)
set wr_singlescale
set wr_vecnames
option numdgt=9

* ONE RUN PER SUPPLY
alterparam supply = 1.62
reset
run
let supply = v(vdd_a)
let power_up = v(power_up)
let ctrl = v(ctrl)
wrdata supply_low.dat supply power_up ctrl

alterparam supply = 1.8
reset
run
let supply = v(vdd_a)
let power_up = v(power_up)
let ctrl = v(ctrl)
wrdata supply_typical.dat supply power_up ctrl

alterparam supply = 1.98
reset
run
let supply = v(vdd_a)
let power_up = v(power_up)
let ctrl = v(ctrl)
wrdata supply_high.dat supply power_up ctrl
.endc
.end
