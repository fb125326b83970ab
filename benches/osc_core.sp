habitat-probe osc_core alone, with schematic clamps, buffers and clock phases: settled oscillator period
.include $ROOT/circuits/noc.spice
.include $ROOT/circuits/clamp_ref.spice
.include $ROOT/circuits/ota_buffer_n.spice
.include $ROOT/circuits/ota_buffer_p.spice

* SUPPLIES
vip vdd 0 {vdd}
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
xpu pu_src 0 0 vdd_bench vdd_bench pu sky130_fd_sc_hd__buf_1
xpub pu_src 0 0 vdd_bench vdd_bench pu_b sky130_fd_sc_hd__inv_1
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcmp cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

* CORE AND ITS FIXTURES
xnoc vdd 0 pu clk_ref phi1 phi1_b phi2 phi2_b noc
xcore vdd vdd 0 pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core
xclamp vdd 0 pu pu_b vbp vbpc va vb clamp_ref
xbufa vdd 0 pu pu_b vbn vbnc va va_buf ota_buffer_n
xbufb vdd 0 pu pu_b vbp vb vb_buf ota_buffer_p
xload chg 0 0 vdd vdd chg_b sky130_fd_sc_hd__inv_1   $ stands in for hp_analog's ctrl driver

.tran 2n 75u 0 4n

.control
save v(chg) v(vtri) v(vdd)
run

* PERIOD
* Four periods of vtri through the middle of its swing after the bias has settled, so that a runt
* on chg cannot shift the count of edges.
meas tran vtri_max max v(vtri) from=30u
meas tran vtri_min min v(vtri) from=30u
let middle = (vtri_max + vtri_min)/2
meas tran t_start when v(vtri)=$&middle rise=1 td=30u
meas tran t_stop when v(vtri)=$&middle rise=5 td=30u
let period = 1e6 * (t_stop - t_start) / 4
echo "period_us = $&period"

* RUNTS
* chg pulses shorter than 100 ns over the same four periods
let start = t_start
let stop = t_stop
let threshold = v(vdd)[0]/2
let level = v(chg)
let k = 1
let last_edge = 0
let state = level[0] > threshold
let runts = 0
while k < length(level)
  let now = level[k] > threshold
  if abs(now - state) > 0.5
    if time[k] > start
      if time[k] < stop
        if time[k] - last_edge < 100n
          let runts = runts + 1
        end
      end
    end
    let last_edge = time[k]
    let state = now
  end
  let k = k + 1
end
echo "chg_runts = $&runts"
.endc
.end
