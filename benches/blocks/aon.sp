aon: wake latch, header, isolation and leakage of aon_ctrl with its iso_and gates

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* HOST STIMULUS
* sample edges at 5, 32, 42 and 52 us; the first is held high through done
vrst rst_n_src 0 pwl 0 0 2u 0 2.001u {vdd} 44u {vdd} 44.001u 0 45u 0 45.001u {vdd}
ven enable_src 0 pwl 0 {vdd} 36u {vdd} 36.001u 0 38u 0 38.001u {vdd}
+ 50u {vdd} 50.001u 0 53u 0 53.001u {vdd}
vsample sample_src 0 pwl 0 0 5u 0 5.001u {vdd} 30u {vdd} 30.001u 0 32u 0 32.001u {vdd}
+ 40u {vdd} 40.001u 0 42u 0 42.001u {vdd} 51u {vdd} 51.001u 0 52u 0 52.001u {vdd} 55u {vdd} 55.001u 0
vdone done_src 0 pwl 0 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0

* Bench buffers sit on their own supply.
xb_rst rst_n_src 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_1
xb_en enable_src 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_1
xb_sample sample_src 0 0 vdd_bench vdd_bench sample sky130_fd_sc_hd__buf_1
xb_done done_src 0 0 vdd_bench vdd_bench done_in sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xaon vdd 0 rst_n enable sample done idle vdd_sw_dut rst_sw_n iso aon_ctrl
vheader vdd_sw_dut vdd_sw 0

* SWITCHED DOMAIN STAND-IN
* 5 uA of analog load, 20 pF of rail, and the logic's output drivers
rload vdd_sw 0 360k
cload vdd_sw 0 20p
xdrv_done done_in 0 0 vdd_sw vdd_sw done_sw sky130_fd_sc_hd__buf_1
xiso_done vdd 0 iso done_sw done iso_and
xdrv1 0 0 0 vdd_sw vdd_sw a1 sky130_fd_sc_hd__buf_1
xdrv2 0 0 0 vdd_sw vdd_sw a2 sky130_fd_sc_hd__buf_1
xdrv3 0 0 0 vdd_sw vdd_sw a3 sky130_fd_sc_hd__buf_1
xdrv4 0 0 0 vdd_sw vdd_sw a4 sky130_fd_sc_hd__buf_1
xdrv5 0 0 0 vdd_sw vdd_sw a5 sky130_fd_sc_hd__buf_1
xdrv6 0 0 0 vdd_sw vdd_sw a6 sky130_fd_sc_hd__buf_1
xdrv7 0 0 0 vdd_sw vdd_sw a7 sky130_fd_sc_hd__buf_1
xdrv8 0 0 0 vdd_sw vdd_sw a8 sky130_fd_sc_hd__buf_1
xdrv9 0 0 0 vdd_sw vdd_sw a9 sky130_fd_sc_hd__buf_1
xdrv10 0 0 0 vdd_sw vdd_sw a10 sky130_fd_sc_hd__buf_1
xdrv11 0 0 0 vdd_sw vdd_sw a11 sky130_fd_sc_hd__buf_1
xdrv12 0 0 0 vdd_sw vdd_sw a12 sky130_fd_sc_hd__buf_1
xdrv13 0 0 0 vdd_sw vdd_sw a13 sky130_fd_sc_hd__buf_1
xdrv14 0 0 0 vdd_sw vdd_sw a14 sky130_fd_sc_hd__buf_1
xdrv15 0 0 0 vdd_sw vdd_sw a15 sky130_fd_sc_hd__buf_1
xdrv16 0 0 0 vdd_sw vdd_sw a16 sky130_fd_sc_hd__buf_1
xdrv17 0 0 0 vdd_sw vdd_sw a17 sky130_fd_sc_hd__buf_1
xdrv18 0 0 0 vdd_sw vdd_sw a18 sky130_fd_sc_hd__buf_1
xiso1 vdd 0 iso a1 y1 iso_and
xiso2 vdd 0 iso a2 y2 iso_and
xiso3 vdd 0 iso a3 y3 iso_and
xiso4 vdd 0 iso a4 y4 iso_and
xiso5 vdd 0 iso a5 y5 iso_and
xiso6 vdd 0 iso a6 y6 iso_and
xiso7 vdd 0 iso a7 y7 iso_and
xiso8 vdd 0 iso a8 y8 iso_and
xiso9 vdd 0 iso a9 y9 iso_and
xiso10 vdd 0 iso a10 y10 iso_and
xiso11 vdd 0 iso a11 y11 iso_and
xiso12 vdd 0 iso a12 y12 iso_and
xiso13 vdd 0 iso a13 y13 iso_and
xiso14 vdd 0 iso a14 y14 iso_and
xiso15 vdd 0 iso a15 y15 iso_and
xiso16 vdd 0 iso a16 y16 iso_and
xiso17 vdd 0 iso a17 y17 iso_and
xiso18 vdd 0 iso a18 y18 iso_and

.csparam supply={vdd}

* PIN LOADS
cidle idle 0 50f
crst rst_sw_n 0 50f

.control
save sample enable rst_n done idle vdd_sw rst_sw_n iso vsupply#branch vheader#branch
tran 50n 100u
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* wake on the first sample edge
meas tran t_sample when v(sample)=$&half rise=1
meas tran t_vdd_sw when v(vdd_sw)=$&high rise=1
meas tran t_iso when v(iso)=$&half rise=1
meas tran t_rst_sw_n when v(rst_sw_n)=$&half rise=1
meas tran vdd_sw_at_release find v(vdd_sw) when v(rst_sw_n)=$&half rise=1
meas tran drop find v(vdd_sw) at=9u
let vdd_sw_rise_ns = (t_vdd_sw - t_sample) * 1e9
let iso_ns = (t_iso - t_sample) * 1e9
let rst_sw_n_ns = (t_rst_sw_n - t_sample) * 1e9
let drop_mv = (supply - drop) * 1e3
let rst_sw_n_after_iso_ns = (t_rst_sw_n - t_iso) * 1e9

* clear by done while sample is still held high
meas tran t_done when v(done)=$&half rise=1
meas tran t_iso_off when v(iso)=$&half fall=1
meas tran t_rst_off when v(rst_sw_n)=$&half fall=1
meas tran t_idle when v(idle)=$&half rise=1
meas tran t_vdd_sw_off when v(vdd_sw)=$&low fall=1
let done_to_idle_ns = (t_idle - t_done) * 1e9
let done_to_iso_off_ns = (t_iso_off - t_done) * 1e9
let iso_off_before_rst_ns = (t_rst_off - t_iso_off) * 1e9
let vdd_sw_fall_us = (t_vdd_sw_off - t_done) * 1e6
meas tran idle_held find v(idle) at=29u
meas tran vdd_sw_held find v(vdd_sw) at=29u

* second wake, then clear by enable low
meas tran idle_second find v(idle) at=35u
meas tran t_enable_off when v(enable)=$&half fall=1
meas tran t_idle_enable when v(idle)=$&half rise=2
let enable_to_idle_ns = (t_idle_enable - t_enable_off) * 1e9
meas tran idle_enable_back find v(idle) at=39.9u

* third wake, then clear by rst_n low
meas tran idle_third find v(idle) at=43.9u
meas tran t_rst_off_host when v(rst_n)=$&half fall=1
meas tran t_idle_rst when v(idle)=$&half rise=3
let rst_n_to_idle_ns = (t_idle_rst - t_rst_off_host) * 1e9

* sample edge while enable is low
meas tran idle_disabled find v(idle) at=54.9u

* leakage asleep
meas tran supply_avg avg vsupply#branch from=70u to=100u
meas tran header_avg avg vheader#branch from=70u to=100u
let leak_na = -supply_avg * 1e9
let header_leak_na = header_avg * 1e9

* judged sequence: every check must be 1
let wake_ok = (idle_second lt half) * (idle_third lt half)
let held_sample_ok = (idle_held gt half) * (vdd_sw_held lt 0.2)
let enable_ok = (idle_enable_back gt half) * (idle_disabled gt half)
let order_ok = (rst_sw_n_after_iso_ns gt 0) * (iso_off_before_rst_ns gt 0) * (vdd_sw_at_release gt 0.6 * supply)

echo "vdd_sw_rise_ns = $&vdd_sw_rise_ns"
echo "iso_ns = $&iso_ns"
echo "rst_sw_n_ns = $&rst_sw_n_ns"
echo "vdd_sw_at_release = $&vdd_sw_at_release"
echo "drop_mv = $&drop_mv"
echo "done_to_idle_ns = $&done_to_idle_ns"
echo "done_to_iso_off_ns = $&done_to_iso_off_ns"
echo "iso_off_before_rst_ns = $&iso_off_before_rst_ns"
echo "vdd_sw_fall_us = $&vdd_sw_fall_us"
echo "enable_to_idle_ns = $&enable_to_idle_ns"
echo "rst_n_to_idle_ns = $&rst_n_to_idle_ns"
echo "wake_ok = $&wake_ok"
echo "held_sample_ok = $&held_sample_ok"
echo "enable_ok = $&enable_ok"
echo "order_ok = $&order_ok"
echo "leak_na = $&leak_na"
echo "header_leak_na = $&header_leak_na"
.endc
.end
