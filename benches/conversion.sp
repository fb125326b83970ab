habitat-probe conversion from the sample edge to idle
.include $ROOT/circuits/hp_analog.spice
.include $ROOT/circuits/habitat_probe.spice

.include $ROOT/benches/lib/ip_host.inc

.tran 5n 150u 0 20n

.control
save v(sample) v(idle) v(xip.power_up) v(xip.ctrl) v(xip.xana.xcore.chg) v(xip.xana.xcore.vtri)
+ v(xip.xana.xcore.vref) i(vip) v(xip.xana.va) v(xip.xana.vb)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
run

* TABLE FOR THE POST SCRIPT
let power_up = v(xip.power_up)
let ctrl = v(xip.ctrl)
let chg = v(xip.xana.xcore.chg)
let vtri = v(xip.xana.xcore.vtri)
let vref = v(xip.xana.xcore.vref)
let supply_current = -i(vip)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata conversion.dat sample idle power_up ctrl chg vtri vref supply_current q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12

* CLAMP LEVELS DURING THE COUNT
meas tran va avg v(xip.xana.va) from=30u to=100u
meas tran vb avg v(xip.xana.vb) from=30u to=100u
let vab = va - vb
echo "va = $&va"
echo "vb = $&vb"
echo "vab = $&vab"
.endc
.end
