stability: phase margin of ota_buffer_n and ota_buffer_p with their real loads, biased at the corner's own I_PTAT
.include $ROOT/circuits/osc_core.spice
.include $ROOT/circuits/osc_core_wires.spice

* The buffers close their unity-gain loop inside the cell, so the loop gain is taken from the
* closed-loop response as T = H/(1-H), which is exact for unity feedback.
* .ac needs a DC operating point and the real ptat_core is switched-capacitor. The deck therefore
* runs the real core first, reads a unit copy's current, and sets the stand-in bias to it.

* SUPPLIES
vdd vdd 0 {vdd}
vsw vdd_sw 0 {vdd}
vbench vdd_bench 0 {vdd}
vprobe vdd_probe 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* REAL CORE AND OSCILLATOR
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
xclk clk_src 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2
vst st_src 0 pwl(0 0 10n 0 11n {vdd} 1.01u {vdd} 1.011u 0)
vset set_src 0 pwl(0 0 10n 0 11n {vdd} 10.56u {vdd} 10.562u 0)
vcmp cmp_src 0 pwl(0 0 10.5u 0 10.502u {vdd})
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcen cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

xnoc vdd_sw 0 hi clk_ref phi1 phi1_b phi2 phi2_b noc
xcore vdd vdd_sw 0 hi lo startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core
xcore_wires vdd vdd_sw 0 hi lo startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core_wires
xclamp vdd 0 hi lo vbp vbpc va vb clamp_ref
xbufa vdd 0 hi lo vbn vbnc va va_buf ota_buffer_n
xbufb vdd 0 hi lo vbp vb vb_buf ota_buffer_p

cw_va va 0 10f
cw_vb vb 0 10f
cw_vabuf va_buf 0 20f
cw_vbbuf vb_buf 0 20f
cw_vbp vbp 0 25f
cw_vbpc vbpc 0 15f
cw_vbn vbn 0 25f
cw_vbnc vbnc 0 15f

* UNIT COPY
xpu pu_m vbp vdd_probe vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuc pu_d vbpc pu_m vdd_probe sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpunit pu_d 0 0.8

* BIAS STAND-IN
* Diode-connected unit devices as in ptat_core. The currents are set from the unit copy before .ac.
ibias_n vdd vbn_s dc 80n
xbias_n vbn_s vbn_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_nc vdd vbnc_s dc 80n
xbias_nc vbnc_s vbnc_s vbnc_mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_ncb vbnc_mid vbnc_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p vbp_s 0 dc 80n
xbias_p vbp_mid vbp_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_pc vbp_s vbpc_s vbp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_c vbpc_s 0 dc 80n
xbias_c0 vbpc_1 vbpc_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_c1 vbpc_2 vbpc_s vbpc_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbias_c2 vbpc_s vbpc_s vbpc_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_s vdd 0 hi lo vbp_s vbpc_s va_s vb_s clamp_ref
cw_vas va_s 0 10f
cw_vbs vb_s 0 10f

* CASE N: ota_buffer_n drives the mux (chg high) into the comparator
vac_n in_n va_s dc 0 ac 1
xbuf_an vdd 0 hi lo vbn_s vbnc_s in_n vabuf_n ota_buffer_n
xbuf_bn vdd 0 hi lo vbp_s vb_s vbbuf_n ota_buffer_p
xint_n vdd 0 hi lo vbp_s vbpc_s vbn_s hi lo vabuf_n vbbuf_n vtri_n vref_n integrator
xcmp_n vdd vdd 0 hi lo hi vbn_s vbp_s vref_n vtri_n chg_n comparator
etri_n vtri_n 0 vb_s 0 1
cw_an vabuf_n 0 20f
cw_bn vbbuf_n 0 20f
cw_rn vref_n 0 10f

* CASE P: ota_buffer_p drives the mux (chg low) into the comparator
vac_p in_p vb_s dc 0 ac 1
xbuf_ap vdd 0 hi lo vbn_s vbnc_s va_s vabuf_p ota_buffer_n
xbuf_bp vdd 0 hi lo vbp_s in_p vbbuf_p ota_buffer_p
xint_p vdd 0 hi lo vbp_s vbpc_s vbn_s lo lo vabuf_p vbbuf_p vtri_p vref_p integrator
xcmp_p vdd vdd 0 hi lo hi vbn_s vbp_s vref_p vtri_p chg_p comparator
etri_p vtri_p 0 va_s 0 1
cw_ap vabuf_p 0 20f
cw_bp vbbuf_p 0 20f
cw_rp vref_p 0 10f

* CASE PRE-CHARGE: ota_buffer_p also drives C_OSC through the pre-charge switch
vac_c in_c vb_s dc 0 ac 1
xbuf_ac vdd 0 hi lo vbn_s vbnc_s va_s vabuf_c ota_buffer_n
xbuf_bc vdd 0 hi lo vbp_s in_c vbbuf_c ota_buffer_p
xint_c vdd 0 hi lo vbp_s vbpc_s vbn_s lo hi vabuf_c vbbuf_c vtri_c vref_c integrator
xcmp_c vdd vdd 0 hi lo hi vbn_s vbp_s vref_c vtri_c chg_c comparator
cosc_c vtri_c 0 800f
cw_ac vabuf_c 0 20f
cw_bc vbbuf_c 0 20f
cw_rc vref_c 0 10f
cw_tc vtri_c 0 15f

.control
save v(vdd) v(va) v(vb) v(va_buf) v(vb_buf) v(chg) i(vpunit) v(va_s) v(vb_s) v(in_n) v(in_p) v(in_c) v(vabuf_n) v(vbbuf_p) v(vbbuf_c)

* REAL CORE TRANSIENT
* The stand-in is left unbiased during the transient, because it otherwise takes more than half
* of the run time. The run stops at 30 us. At ss_cold the unit copy is within 0.6% of its final
* current from 12 us on, and 2% of bias moves the phase margins by under 0.1 degree. A 10 ns step
* is enough, because no period from this run is judged.
alter ibias_n dc = 0
alter ibias_nc dc = 0
alter ibias_p dc = 0
alter ibias_c dc = 0
tran 2n 30u 0 10n

* CORE CURRENT
* A core that did not start gives no current to copy. The measure below cannot succeed then, and
* its failure voids the run.
meas tran ip avg i(vpunit) from=20u to=30u
let i_ptat_na = ip*1e9
if i_ptat_na < 20
  meas tran core_dead when i(vpunit)=1 rise=1
  let i_ptat_na = core_dead
end
echo "i_ptat_na = $&i_ptat_na"

* SETTLING AFTER A MUX EDGE
* chg rising hands vref (at the vb level) to va_buf, and chg falling hands it back to vb_buf. The
* error against the buffer's own input still carries about 1 mV of 2 MHz ripple from the bias, so
* each point is compared with the point one reference cycle later, and the settling time is the
* last point where the two differ by more than 0.1 mV.
* Without a running oscillator there is no mux edge, so the check is skipped with a message and
* the phase margins still print.
let vhalf = v(vdd)[0]/2
meas tran chg_low min v(chg) from=12u
meas tran chg_high max v(chg) from=12u
set current = "$&ip"
if chg_high - chg_low < vhalf
  echo "no mux edge after 12 us: the oscillator did not run, settling not measured"
else
  meas tran t_up when v(chg)=$&vhalf rise=1 from=12u
  meas tran t_down when v(chg)=$&vhalf fall=1 from=$&t_up
  meas tran t_up2 when v(chg)=$&vhalf rise=1 from=$&t_down
  let err_n = v(va_buf) - v(va)
  let err_p = v(vb_buf) - v(vb)
  meas tran kick_n max err_n from=$&t_up to=$&t_down
  meas tran dip_n min err_n from=$&t_up to=$&t_down
  meas tran kick_p max err_p from=$&t_down to=$&t_up2
  meas tran dip_p min err_p from=$&t_down to=$&t_up2
  let kick_n_mv = 1e3*(kick_n - dip_n)
  let kick_p_mv = 1e3*(kick_p - dip_p)
  echo "kick_n_mv = $&kick_n_mv"
  echo "kick_p_mv = $&kick_p_mv"

  set t_up_s = "$&t_up"
  set t_down_s = "$&t_down"
  set t_up2_s = "$&t_up2"
  linearize err_n err_p
  let t_up = $t_up_s
  let t_down = $t_down_s
  let t_up2 = $t_up2_s
  let step = time[1] - time[0]
  let cycle = floor(500n/step + 0.5)
  let k_up = floor((t_up - time[0])/step)
  let k_down = floor((t_down - time[0])/step)
  let k_up2 = floor((t_up2 - time[0])/step)
  let k = k_down - cycle - floor(100n/step)
  let last_n = k_up
  while k > k_up
    if abs(err_n[k] - err_n[k + cycle]) > 1e-4
      let last_n = k
      break
    end
    let k = k - 1
  end
  let k = k_up2 - cycle - floor(100n/step)
  let last_p = k_down
  while k > k_down
    if abs(err_p[k] - err_p[k + cycle]) > 1e-4
      let last_p = k
      break
    end
    let k = k - 1
  end
  let settle_n_ns = (last_n - k_up)*step*1e9
  let settle_p_ns = (last_p - k_down)*step*1e9
  let half_period_us = (t_down - t_up)*1e6
  echo "settle_n_ns = $&settle_n_ns"
  echo "settle_p_ns = $&settle_p_ns"
  echo "half_period_us = $&half_period_us"
end

* STAND-IN AT THE CORE CURRENT
alter ibias_n dc = $current
alter ibias_nc dc = $current
alter ibias_p dc = $current
alter ibias_c dc = $current
op
let va_v = v(va_s)
let vb_v = v(vb_s)
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"

ac dec 40 1k 1g
foreach case vabuf_n vbbuf_p vbbuf_c
  if $case eq vabuf_n
    let h = v(vabuf_n)/v(in_n)
  end
  if $case eq vbbuf_p
    let h = v(vbbuf_p)/v(in_p)
  end
  if $case eq vbbuf_c
    let h = v(vbbuf_c)/v(in_c)
  end
  let loop = h/(1-h)
  let loop_mag = mag(loop)
  let loop_phase = 180 + cph(loop)*180/pi
  meas ac f_unity when loop_mag=1 fall=1
  meas ac pm find loop_phase at=$&f_unity
  let dc_gain = loop_mag[0]
  echo "loop_gain_dc = $&dc_gain"
  let f_mhz = f_unity/1e6
  echo "unity_freq_mhz = $&f_mhz"
  echo "phase_margin_deg = $&pm"
end
.endc
.end
