habitat-probe conversion from the sample edge to idle
.include $ROOT/circuits/hp_analog.spice
.include $ROOT/circuits/habitat_probe.spice

.include $ROOT/benches/lib/ip_host.inc

.tran 2n 120u 0 4n

.control
save v(sample) v(idle) v(xip.power_up) v(xip.ctrl) v(xip.xana.chg) v(xip.xana.vtri)
+ v(xip.xana.vref) i(vip) v(vdd_ip) v(xip.xana.va) v(xip.xana.vb)
+ v(xip.xana.xcore.xcmp.tail_n) v(xip.xana.xcore.xcmp.tail_p) v(xip.xana.xbufa.tail) v(xip.xana.xbufb.tail)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)

* END OF THE CONVERSION
* The run stops 1 us after idle rises again. A resume after the run has reached 120 us would
* start it again from zero, so each one is skipped once it has.
stop when time > 0.5u
run
let running = 1
delete all
stop when v(idle) < 0.9
if running
resume
end
let running = time[length(time) - 1] lt 120e-6
delete all
stop when v(idle) > 0.9
if running
resume
end
let running = time[length(time) - 1] lt 120e-6
delete all
let t_tail = time[length(time) - 1] + 1u
stop when time > $&t_tail
if running
resume
end
delete all

* TABLE FOR THE POST SCRIPT
* Tail margins: the NMOS tails give V_DS, the PMOS tails V_SD.
let power_up = v(xip.power_up)
let ctrl = v(xip.ctrl)
let chg = v(xip.xana.chg)
let vtri = v(xip.xana.vtri)
let vref = v(xip.xana.vref)
let supply_current = -i(vip)
let va = v(xip.xana.va)
let vb = v(xip.xana.vb)
let comparator_tail_n = v(xip.xana.xcore.xcmp.tail_n)
let comparator_tail_p = v(vdd_ip) - v(xip.xana.xcore.xcmp.tail_p)
let buffer_n_tail = v(xip.xana.xbufa.tail)
let buffer_p_tail = v(vdd_ip) - v(xip.xana.xbufb.tail)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata conversion.dat sample idle power_up ctrl chg vtri vref supply_current va vb
+ comparator_tail_n comparator_tail_p buffer_n_tail buffer_p_tail
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
.endc
.end
