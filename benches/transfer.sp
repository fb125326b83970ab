habitat-probe analog path alone: settled periods and the terms of the transfer
.include $ROOT/circuits/hp_analog.spice

.param supply = {vdd}

.include $ROOT/benches/lib/analog_host.inc

* Nine falling ctrl edges after SETTLE must fit, at the longest period of the range.
.tran 2n 160u 0 4n
* The default reltol moves the counted period by up to 0.3% (ff_hot, 1.98 V).
.options reltol=1e-4

.control
save v(power_up) v(ctrl) v(xana.chg) v(xana.vtri) v(xana.vref)
+ v(xana.va_buf) v(xana.vb_buf) v(xana.c_f)
run

* TABLE FOR THE POST SCRIPT
let power_up = v(power_up)
let ctrl = v(ctrl)
let chg = v(xana.chg)
let vtri = v(xana.vtri)
let vref = v(xana.vref)
let va_buf = v(xana.va_buf)
let vb_buf = v(xana.vb_buf)
let vx = v(xana.c_f)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata transfer.dat power_up ctrl chg vtri vref va_buf vb_buf vx
.endc
.end
