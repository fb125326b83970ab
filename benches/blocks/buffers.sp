buffers: offset, settling and headroom of ota_buffer_n on va and ota_buffer_p on vb

* Clamp levels follow the corner (keyed on the supply), in place of clamp_ref
.param va_level={vdd < 1.7 ? 0.95 : (vdd > 1.9 ? 0.6 : 0.8)}
.param vb_level={vdd < 1.7 ? 0.5 : (vdd > 1.9 ? 0.25 : 0.35)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vpu pu_src 0 {vdd}
Rpu pu_src pu 1k
Vpub pu_b_src 0 0
Rpub pu_b_src pu_b 1k

* BIAS STAND-IN
* ptat_core is switched-capacitor, so the bench copies I_PTAT (64 nA at 300 K) into diode-connected unit devices
Bbias_n vdd vbn I={64n*(temper+273.15)/300}
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_nc vdd vbnc I={64n*(temper+273.15)/300}
Xbias_nc vbnc vbnc vbnc_mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_ncb vbnc_mid vbnc_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bbias_p vbp 0 I={64n*(temper+273.15)/300}
Xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbias_p vbp 0 1.2p
Cbias_n vbn 0 1.2p

* INPUTS, 10 mV step at 2 us through the clamp's output resistance
Va va_src 0 pwl(0 {va_level} 2u {va_level} 2.002u {va_level+0.01})
Ra va_src va 100k
Vb vb_src 0 pwl(0 {vb_level} 2u {vb_level} 2.002u {vb_level+0.01})
Rb vb_src vb 100k
Cva va 0 10f
Cvb vb 0 10f

* DEVICES UNDER TEST, loaded by the reference mux, comparator input and wire
Xbuf_a vdd_a 0 pu pu_b vbn vbnc va va_buf ota_buffer_n
Xbuf_b vdd_b 0 pu pu_b vbp vb vb_buf ota_buffer_p
Cload_a va_buf 0 50f
Cload_b vb_buf 0 50f

.control
save v(va) v(vb) v(va_buf) v(vb_buf) v(vdd) i(vdd_a) i(vdd_b) v(xbuf_a.tail) v(xbuf_a.mirror) v(xbuf_b.tail) v(xbuf_b.mirror)
tran 2n 6u
let vdd0 = v(vdd)[0]

* offset
meas tran a_in find v(va) at=1.9u
meas tran a_out find v(va_buf) at=1.9u
meas tran b_in find v(vb) at=1.9u
meas tran b_out find v(vb_buf) at=1.9u
let offset_a = (a_out - a_in)*1000
let offset_b = (b_out - b_in)*1000
echo "va_v = $&a_in"
echo "vb_v = $&b_in"
echo "offset_n_mv = $&offset_a"
echo "offset_p_mv = $&offset_b"

* settling to 0.2 mV of the final value after the step
meas tran a_end find v(va_buf) at=5.9u
meas tran b_end find v(vb_buf) at=5.9u
let a_hi = a_end - 0.0002
let b_hi = b_end - 0.0002
meas tran a_t when v(va_buf)=$&a_hi rise=last from=2u
meas tran b_t when v(vb_buf)=$&b_hi rise=last from=2u
let settle_a = (a_t - 2u)*1e9
let settle_b = (b_t - 2u)*1e9
echo "settle_n_ns = $&settle_a"
echo "settle_p_ns = $&settle_b"

* headroom: tail and the pair drain on the mirror side
meas tran a_tail find v(xbuf_a.tail) at=1.9u
meas tran a_mir find v(xbuf_a.mirror) at=1.9u
meas tran b_tail find v(xbuf_b.tail) at=1.9u
meas tran b_mir find v(xbuf_b.mirror) at=1.9u
let tail_n_vds = a_tail
let pair_n_vds = a_mir - a_tail
let load_n_vsd = vdd0 - a_out
let tail_p_vsd = vdd0 - b_tail
let pair_p_vsd = b_tail - b_mir
let load_p_vds = b_out
echo "tail_n_vds_v = $&tail_n_vds"
echo "pair_n_vds_v = $&pair_n_vds"
echo "load_n_vsd_v = $&load_n_vsd"
echo "tail_p_vsd_v = $&tail_p_vsd"
echo "pair_p_vsd_v = $&pair_p_vsd"
echo "load_p_vds_v = $&load_p_vds"

meas tran ia avg i(vdd_a) from=1u to=1.9u
meas tran ib avg i(vdd_b) from=1u to=1.9u
let cur_a = -ia*1e6
let cur_b = -ib*1e6
echo "supply_n_ua = $&cur_a"
echo "supply_p_ua = $&cur_b"
.endc
.end
