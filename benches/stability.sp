stability: phase margin of ota_buffer_n and ota_buffer_p in unity gain with their real loads

* The buffers close their unity-gain loop inside the cell, so the loop gain is taken from the
* closed-loop response as T = H/(1-H), which is exact for unity feedback.
* .ac needs a DC operating point and the real ptat_core is switched-capacitor, so the bench
* biases the blocks with a stand-in: I_PTAT (64 nA at 300 K) into diode-connected unit devices.

* Clamp levels follow the corner (keyed on the supply), in place of clamp_ref
.param va_level={vdd < 1.7 ? 0.95 : (vdd > 1.9 ? 0.6 : 0.8)}
.param vb_level={vdd < 1.7 ? 0.5 : (vdd > 1.9 ? 0.25 : 0.35)}

* SUPPLIES AND LEVELS
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* BIAS STAND-IN
Bbias_n vdd vbn I={64n*(temper+273.15)/300}
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_p vbp 0 I={64n*(temper+273.15)/300}
Xbias_p vbp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_pc vbp vbpc vbp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bbias_c vbpc 0 I={64n*(temper+273.15)/300}
Xbias_c1 vbpc_mid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbias_c2 vbpc vbpc vbpc_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASE N: ota_buffer_n drives the mux (chg high) into the comparator
Va_n va_n 0 dc {va_level} ac 1
Vb_n vb_n 0 dc {vb_level}
Xbuf_an vdd 0 hi lo vbn va_n vabuf_n ota_buffer_n
Xbuf_bn vdd 0 hi lo vbp vb_n vbbuf_n ota_buffer_p
Xint_n vdd 0 hi lo vbp vbpc vbn hi lo vabuf_n vbbuf_n vtri_n vref_n integrator
Xcmp_n vdd vdd 0 hi lo hi vbn vbp vref_n vtri_n chg_n comparator
Vtri_n vtri_n 0 {vb_level}
Cw_an vabuf_n 0 20f
Cw_bn vbbuf_n 0 20f
Cw_rn vref_n 0 10f

* CASE P: ota_buffer_p drives the mux (chg low) into the comparator
Va_p va_p 0 dc {va_level}
Vb_p vb_p 0 dc {vb_level} ac 1
Xbuf_ap vdd 0 hi lo vbn va_p vabuf_p ota_buffer_n
Xbuf_bp vdd 0 hi lo vbp vb_p vbbuf_p ota_buffer_p
Xint_p vdd 0 hi lo vbp vbpc vbn lo lo vabuf_p vbbuf_p vtri_p vref_p integrator
Xcmp_p vdd vdd 0 hi lo hi vbn vbp vref_p vtri_p chg_p comparator
Vtri_p vtri_p 0 {va_level}
Cw_ap vabuf_p 0 20f
Cw_bp vbbuf_p 0 20f
Cw_rp vref_p 0 10f

* CASE PRE-CHARGE: ota_buffer_p also drives C_OSC through the pre-charge switch
Va_c va_c 0 dc {va_level}
Vb_c vb_c 0 dc {vb_level} ac 1
Xbuf_ac vdd 0 hi lo vbn va_c vabuf_c ota_buffer_n
Xbuf_bc vdd 0 hi lo vbp vb_c vbbuf_c ota_buffer_p
Xint_c vdd 0 hi lo vbp vbpc vbn lo hi vabuf_c vbbuf_c vtri_c vref_c integrator
Xcmp_c vdd vdd 0 hi lo hi vbn vbp vref_c vtri_c chg_c comparator
Cosc_c vtri_c 0 800f
Cw_ac vabuf_c 0 20f
Cw_bc vbbuf_c 0 20f
Cw_rc vref_c 0 10f
Cw_tc vtri_c 0 15f

.control
ac dec 40 1k 1g
foreach case vabuf_n vbbuf_p vbbuf_c
  let h = v($case)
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
