comparator_ramp: delay on the real triangle slew at the va and vb crossings

* Clamp levels follow the corner (keyed on the supply), in place of clamp_ref
.param va_level={vdd < 1.7 ? 0.95 : (vdd > 1.9 ? 0.6 : 0.8)}
.param vb_level={vdd < 1.7 ? 0.5 : (vdd > 1.9 ? 0.25 : 0.35)}
.param tstart=2u

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vpu pu_src 0 {vdd}
Rpu pu_src pu 1k
Vpub pu_b_src 0 0
Rpub pu_b_src pu_b 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* BIAS STAND-IN
* ptat_core is switched-capacitor, so the bench copies I_PTAT (64 nA at 300 K) into diode-connected unit devices
Bbias_n vdd vbn I={64n*(temper+273.15)/300}
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_p vbp 0 I={64n*(temper+273.15)/300}
Xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbias_p vbp 0 1.2p
Cbias_n vbn 0 1.2p

* TRIANGLE
* inn starts 0.3 V on the far side of the reference, passes it 0.2 V, and returns, at I_PTAT / 800 fF
Bramp_a ramp_a 0 V={va_level - 0.3 + (64n*(temper+273.15)/300/800f)*(time<tstart ? 0 : (time-tstart)) - 2*max(0,(64n*(temper+273.15)/300/800f)*(time-tstart) - 0.5)}
Bramp_b ramp_b 0 V={vb_level + 0.3 - (64n*(temper+273.15)/300/800f)*(time<tstart ? 0 : (time-tstart)) + 2*max(0,(64n*(temper+273.15)/300/800f)*(time-tstart) - 0.5)}
Vshift_a shift_a ramp_a 0
Rramp_a shift_a inn_a 1k
Cosc_a inn_a 0 800f
Vshift_b shift_b ramp_b 0
Rramp_b shift_b inn_b 1k
Cosc_b inn_b 0 800f

* REFERENCES, through the buffer's output resistance and the mux wire
Vref_a ref_a 0 {va_level}
Rref_a ref_a inp_a 10k
Cref_a inp_a 0 40f
Vref_b ref_b 0 {vb_level}
Rref_b ref_b inp_b 10k
Cref_b inp_b 0 40f

* DEVICES UNDER TEST
Xcmp_a vdd_a vdd_a 0 pu pu_b en vbn vbp inp_a inn_a chg_a comparator
Xcmp_b vdd_b vdd_b 0 pu pu_b en vbn vbp inp_b inn_b chg_b comparator
Cchg_a chg_a 0 30f
Cchg_b chg_b 0 30f

.control
save v(vdd) v(inn_a) v(inp_a) v(chg_a) v(inn_b) v(inp_b) v(chg_b) i(vdd_a) i(vdd_b)
+ v(xcmp_a.tail_n) v(xcmp_a.tail_p) v(xcmp_a.nd_a) v(xcmp_b.tail_n) v(xcmp_b.tail_p) v(xcmp_b.nd_a)
tran 1n 16u
let vdd0 = v(vdd)[0]
let vhalf = vdd0/2

* crossings of the input and of chg
meas tran in_a_up when v(inn_a)=v(inp_a) rise=1
meas tran in_a_dn when v(inn_a)=v(inp_a) fall=1
meas tran in_b_dn when v(inn_b)=v(inp_b) fall=1
meas tran in_b_up when v(inn_b)=v(inp_b) rise=1
meas tran out_a_up when v(chg_a)=$&vhalf fall=1
meas tran out_a_dn when v(chg_a)=$&vhalf rise=1
meas tran out_b_dn when v(chg_b)=$&vhalf rise=1
meas tran out_b_up when v(chg_b)=$&vhalf fall=1

* slew and half period
meas tran level_a find v(inp_a) at=1u
meas tran level_b find v(inp_b) at=1u
let lo_a = level_a - 0.2
let hi_a = level_a - 0.1
meas tran t_lo when v(inn_a)=$&lo_a rise=1
meas tran t_hi when v(inn_a)=$&hi_a rise=1
let slew = 0.1/(t_hi - t_lo)
let half_period = (level_a - level_b)/slew
let slew_mv_ns = slew*1e-6
let half_us = half_period*1e6
echo "slew_mv_per_ns = $&slew_mv_ns"
echo "half_period_us = $&half_us"

* the top crossing (vtri rising to va) and the bottom one (falling to vb) occur in operation
let top_ns = (out_a_up - in_a_up)*1e9
let bottom_ns = (out_b_dn - in_b_dn)*1e9
let top_reverse_ns = (out_a_dn - in_a_dn)*1e9
let bottom_reverse_ns = (out_b_up - in_b_up)*1e9
echo "delay_top_ns = $&top_ns"
echo "delay_bottom_ns = $&bottom_ns"
echo "delay_top_reverse_ns = $&top_reverse_ns"
echo "delay_bottom_reverse_ns = $&bottom_reverse_ns"
let worst = top_ns
if bottom_ns > top_ns
  let worst = bottom_ns
end
let worst_pct = worst*1e-9/half_period*100
echo "delay_ns = $&worst"
echo "delay_pct = $&worst_pct"

* headroom at each crossing
meas tran tn_a find v(xcmp_a.tail_n) at=$&in_a_up
meas tran tp_a find v(xcmp_a.tail_p) at=$&in_a_up
meas tran nd_at_a find v(xcmp_a.nd_a) at=$&in_a_up
meas tran tn_b find v(xcmp_b.tail_n) at=$&in_b_dn
meas tran tp_b find v(xcmp_b.tail_p) at=$&in_b_dn
meas tran nd_at_b find v(xcmp_b.nd_a) at=$&in_b_dn
let tail_n_top = tn_a
let pair_n_top = vdd0 - tn_a
let tail_p_bottom = vdd0 - tp_b
let pair_p_bottom = tp_b - nd_at_b
echo "tail_n_vds_top_v = $&tail_n_top"
echo "tail_p_vsd_bottom_v = $&tail_p_bottom"
echo "pair_p_vsd_bottom_v = $&pair_p_bottom"
echo "diode_vgs_bottom_v = $&nd_at_b"

meas tran ia avg i(vdd_a) from=1u to=16u
meas tran ib avg i(vdd_b) from=1u to=16u
let cur_a = -ia*1e6
let cur_b = -ib*1e6
echo "supply_top_ua = $&cur_a"
echo "supply_bottom_ua = $&cur_b"

* STATIC TRIP POINT
* bisection on op points, because a dc sweep hands the sweep value to time in the ramp sources
* positive offset means vtri must overshoot the reference, as a delay does
set half_level = $&vhalf
set lo_a = 0.27
set hi_a = 0.33
set lo_b = -0.33
set hi_b = -0.27
repeat 18
  let mid_a = ($lo_a + $hi_a)/2
  let mid_b = ($lo_b + $hi_b)/2
  set mid_a = $&mid_a
  set mid_b = $&mid_b
  alter Vshift_a = $mid_a
  alter Vshift_b = $mid_b
  op
  if v(chg_a) > $half_level
    set lo_a = $mid_a
  else
    set hi_a = $mid_a
  end
  if v(chg_b) > $half_level
    set lo_b = $mid_b
  else
    set hi_b = $mid_b
  end
end
let offset_top = ($mid_a - 0.3)*1e3
let offset_bottom = -($mid_b + 0.3)*1e3
echo "offset_top_mv = $&offset_top"
echo "offset_bottom_mv = $&offset_bottom"
.endc
.end
