noise: .noise estimate of the comparator, the integrator's unit copies and the reference buffers at the corner's own I_PTAT
.include $ROOT/circuits/osc_core.spice
.include $ROOT/circuits/osc_core_wires.spice

* .noise needs a DC operating point and the real ptat_core is switched-capacitor. The deck
* therefore runs the real core first for I_PTAT and the triangle's slopes, then biases
* stand-ins at that current. Devices are silent in transient, so every figure here is an
* estimate from small-signal noise, not from a noisy transient.

* SUPPLIES
* The real core has its own rails, which drop to zero after its transient. Without that every
* later operating point ran through gmin stepping on a circuit that has none.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vcore vdd_core 0 {vdd}
vsw vdd_sw 0 {vdd}
vbench vdd_bench 0 {vdd}
vprobe vdd_probe 0 {vdd}
vcore_hi hi_core 0 {vdd}

* REAL CORE AND OSCILLATOR
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
xclk clk_src 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2
vst st_src 0 pwl(0 0 10n 0 11n {vdd} 1.01u {vdd} 1.011u 0)
vset set_src 0 pwl(0 0 10n 0 11n {vdd} 10.56u {vdd} 10.562u 0)
vcmp cmp_src 0 pwl(0 0 10.5u 0 10.502u {vdd})
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcen cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

xnoc vdd_sw 0 hi_core clk_ref phi1 phi1_b phi2 phi2_b noc
xcore vdd_core vdd_sw 0 hi_core lo startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core
xcore_wires vdd_core vdd_sw 0 hi_core lo startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref osc_core_wires
xclamp vdd_core 0 hi_core lo vbp vbpc va vb clamp_ref
xbufa vdd_core 0 hi_core lo vbn vbnc va va_buf ota_buffer_n
xbufb vdd_core 0 hi_core lo vbp vb vb_buf ota_buffer_p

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
* Diode-connected unit devices as in ptat_core, set to the unit copy's current before .noise.
* Their noise stands in for the core's output mirror, which .noise cannot see.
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
cbias_p vbp_s 0 25f
cbias_n vbn_s 0 25f

* QUIET BIAS
* Ideal sources set to the stand-in's voltages, for the noise of a block alone.
vq_bp vbp_q 0 dc 1.0 ac 1
vq_bpc vbpc_q 0 dc 0.8
vq_bn vbn_q 0 dc 0.5
vq_bnc vbnc_q 0 dc 0.7
vq_va va_q 0 dc 0.77
vq_vb vb_q 0 dc 0.47
vq_mid mid_q 0 dc 0.62 ac 1

* CLAMPS AND BUFFERS
xclamp_q vdd 0 hi lo vbp_q vbpc_q va_c vb_c clamp_ref
xbuf_aq vdd 0 hi lo vbn_q vbnc_q va_c vabuf_c ota_buffer_n
xbuf_bq vdd 0 hi lo vbp_q vb_c vbbuf_c ota_buffer_p
cw_vac va_c 0 10f
cw_vbc vb_c 0 10f
cw_vabufc vabuf_c 0 35f          $ wire, mux and comparator input
cw_vbbufc vbbuf_c 0 35f

* SOURCE COPY
* chg high steers the source onto c_osc, held at mid-ramp through a sense source. The
* sensed current is copied into a voltage by a noiseless CCVS, 1 V per A.
xint_uq vdd 0 hi lo vbp_q vbpc_q vbn_q hi lo va_q vb_q tri_uq ref_uq integrator
vsense_uq tri_uq mid_q 0
hsense_uq i_uq 0 vsense_uq 1
cw_ruq ref_uq 0 10f
xint_us vdd 0 hi lo vbp_s vbpc_s vbn_s hi lo va_q vb_q tri_us ref_us integrator
vsense_us tri_us mid_q 0
hsense_us i_us 0 vsense_us 1
cw_rus ref_us 0 10f

* SINK COPY
xint_dq vdd 0 hi lo vbp_q vbpc_q vbn_q lo lo va_q vb_q tri_dq ref_dq integrator
vsense_dq tri_dq mid_q 0
hsense_dq i_dq 0 vsense_dq 1
cw_rdq ref_dq 0 10f
xint_ds vdd 0 hi lo vbp_s vbpc_s vbn_s lo lo va_q vb_q tri_ds ref_ds integrator
vsense_ds tri_ds mid_q 0
hsense_ds i_ds 0 vsense_ds 1
cw_rds ref_ds 0 10f

* COMPARATOR AT EACH CROSSING
* inp is the reference and inn the ramp, as in osc_core. vshift puts inn at the trip point.
vref_t inp_t 0 dc 0.77
vshift_t inn_t inp_t dc 0 ac 1
xcmp_t vdd vdd 0 hi lo hi vbn_s vbp_s inp_t inn_t chg_t comparator
cchg_t chg_t 0 30f
vref_b inp_b 0 dc 0.47
vshift_b inn_b inp_b dc 0 ac 1
xcmp_b vdd vdd 0 hi lo hi vbn_s vbp_s inp_b inn_b chg_b comparator
cchg_b chg_b 0 30f

.control
save v(vdd) v(va_buf) v(vb_buf) v(vtri) v(chg) i(vpunit) v(vbp_s) v(vbpc_s) v(vbn_s) v(vbnc_s)
+ v(vabuf_c) v(vbbuf_c) v(xcmp_t.x) v(xcmp_t.po) v(xcmp_b.x) v(xcmp_b.po)

* REAL CORE TRANSIENT
* Stand-ins stay unbiased here, as in the stability bench.
alter ibias_n dc = 0
alter ibias_nc dc = 0
alter ibias_p dc = 0
alter ibias_c dc = 0
tran 2n 30u 0 10n

meas tran ip avg i(vpunit) from=20u to=30u
let i_ptat_na = ip*1e9
if i_ptat_na < 20
  meas tran core_dead when i(vpunit)=1 rise=1
  let i_ptat_na = core_dead
end
echo "i_ptat_na = $&i_ptat_na"

* TRIANGLE
meas tran va_real avg v(va_buf) from=20u to=30u
meas tran vb_real avg v(vb_buf) from=20u to=30u
let swing = va_real - vb_real
let lo_level = vb_real + 0.3*swing
let hi_level = vb_real + 0.7*swing
meas tran t_lo_up when v(vtri)=$&lo_level rise=1 from=12u
meas tran t_hi_up when v(vtri)=$&hi_level rise=1 from=$&t_lo_up
meas tran t_hi_dn when v(vtri)=$&hi_level fall=1 from=12u
meas tran t_lo_dn when v(vtri)=$&lo_level fall=1 from=$&t_hi_dn
let slope_up = 0.4*swing/(t_hi_up - t_lo_up)
let slope_dn = 0.4*swing/(t_lo_dn - t_hi_dn)
let swing_v = swing
let slope_up_mv_ns = slope_up*1e-6
let slope_dn_mv_ns = slope_dn*1e-6
let period_us = swing*(1/slope_up + 1/slope_dn)*1e6
echo "swing_v = $&swing_v"
echo "slope_up_mv_ns = $&slope_up_mv_ns"
echo "slope_dn_mv_ns = $&slope_dn_mv_ns"
echo "period_us = $&period_us"

* STAND-IN AT THE CORE CURRENT
alter vcore dc = 0
alter vsw dc = 0
alter vbench dc = 0
alter vprobe dc = 0
alter vcore_hi dc = 0
set current = "$&ip"
alter ibias_n dc = $current
alter ibias_nc dc = $current
alter ibias_p dc = $current
alter ibias_c dc = $current
op
let vbp_op = v(vbp_s)
let vbpc_op = v(vbpc_s)
let vbn_op = v(vbn_s)
let vbnc_op = v(vbnc_s)
set vbp_v = "$&vbp_op"
set vbpc_v = "$&vbpc_op"
set vbn_v = "$&vbn_op"
set vbnc_v = "$&vbnc_op"
alter vq_bp dc = $vbp_v
alter vq_bpc dc = $vbpc_v
alter vq_bn dc = $vbn_v
alter vq_bnc dc = $vbnc_v
op
let va_v = v(vabuf_c)
let vb_v = v(vbbuf_c)
let mid_v = (va_v + vb_v)/2
echo "va_buf_v = $&va_v"
echo "vb_buf_v = $&vb_v"
set va_s = "$&va_v"
set vb_s = "$&vb_v"
set mid_s = "$&mid_v"
alter vq_va dc = $va_s
alter vq_vb dc = $vb_s
alter vq_mid dc = $mid_s
alter vref_t dc = $va_s
alter vref_b dc = $vb_s

* TRIP POINTS
* x equals po where the second stage trips, so x - po is the comparator's linear output. Two
* secant steps on operating points put both comparators there, because every point of a DC
* sweep near the trip ran through gmin stepping.
set shift_t = 0
set shift_b = 0
set step = 20e-6
repeat 3
  alter vshift_t dc = $shift_t
  alter vshift_b dc = $shift_b
  op
  set base = $curplot
  let diff_top = v(xcmp_t.x) - v(xcmp_t.po)
  let diff_bottom = v(xcmp_b.x) - v(xcmp_b.po)
  let probe_top = $shift_t + $step
  let probe_bottom = $shift_b + $step
  set probe_t = "$&probe_top"
  set probe_b = "$&probe_bottom"
  alter vshift_t dc = $probe_t
  alter vshift_b dc = $probe_b
  op
  let gain_top = (v(xcmp_t.x) - v(xcmp_t.po) - {$base}.diff_top)/$step
  let gain_bottom = (v(xcmp_b.x) - v(xcmp_b.po) - {$base}.diff_bottom)/$step
  let next_top = $shift_t - {$base}.diff_top/gain_top
  let next_bottom = $shift_b - {$base}.diff_bottom/gain_bottom
  let next_step = $step/4
  set shift_t = "$&next_top"
  set shift_b = "$&next_bottom"
  set step = "$&next_step"
end
alter vshift_t dc = $shift_t
alter vshift_b dc = $shift_b
op
let residual_top_mv = (v(xcmp_t.x) - v(xcmp_t.po))*1e3
let residual_bottom_mv = (v(xcmp_b.x) - v(xcmp_b.po))*1e3
let trip_top_uv = $shift_t*1e6
let trip_bottom_uv = $shift_b*1e6
echo "trip_top_uv = $&trip_top_uv"
echo "trip_bottom_uv = $&trip_bottom_uv"
echo "trip_residual_top_mv = $&residual_top_mv"
echo "trip_residual_bottom_mv = $&residual_bottom_mv"

* NOISE
* KLU breaks .noise, so the sparse solver takes over from here. The save list goes too,
* because with it in place .noise stores no spectrum.
option sparse
delete all
set wr_singlescale
set wr_vecnames

noise v(xcmp_t.x, xcmp_t.po) vshift_t dec 20 10m 1g
set totals = $curplot
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let gain_dc = gain[0]
let in_eff = onoise_spectrum/gain_dc
let in_10k_nv = inoise_spectrum[120]*1e9
wrdata noise_cmp_top.txt in_eff gain
let sigma_uv = {$totals}.onoise_total/gain_dc*1e6
echo "comparator_gain_top = $&gain_dc"
echo "comparator_density_10khz_top_nv = $&in_10k_nv"
echo "comparator_sigma_top_uv = $&sigma_uv"

noise v(xcmp_b.x, xcmp_b.po) vshift_b dec 20 10m 1g
set totals = $curplot
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let gain_dc = gain[0]
let in_eff = onoise_spectrum/gain_dc
let in_10k_nv = inoise_spectrum[120]*1e9
wrdata noise_cmp_bottom.txt in_eff gain
let sigma_uv = {$totals}.onoise_total/gain_dc*1e6
echo "comparator_gain_bottom = $&gain_dc"
echo "comparator_density_10khz_bottom_nv = $&in_10k_nv"
echo "comparator_sigma_bottom_uv = $&sigma_uv"

* Points 60 and 140 of the sweep are 10 Hz and 100 kHz.
foreach case uq us dq ds
  noise v(i_{$case}) vq_mid dec 20 10m 1g
  setplot previous
  let density = onoise_spectrum
  let low_fa = density[60]*1e15
  let high_fa = density[140]*1e15
  wrdata noise_copy_{$case}.txt density
  echo "copy_{$case}_density_10hz_fa = $&low_fa"
  echo "copy_{$case}_density_100khz_fa = $&high_fa"
end

foreach buf vabuf_c vbbuf_c
  noise v($buf) vq_bp dec 20 10m 1g
  set totals = $curplot
  setplot previous
  let density = onoise_spectrum
  let low_nv = density[60]*1e9
  wrdata noise_{$buf}.txt density
  let total_uv = {$totals}.onoise_total*1e6
  echo "{$buf}_density_10hz_nv = $&low_nv"
  echo "{$buf}_total_uv = $&total_uv"
end
.endc
.end
