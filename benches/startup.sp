startup: ptat_core from the zero-current state and from a 100 us supply ramp

* Two copies of the bias blocks run side by side. Copy a starts at full supply from .ic values
* with no current anywhere, copy b sees its supply and pu ramp from 0 V. The startup input is
* held low in both, so only the start-up branch inside ptat_core can bring the core up.

* SUPPLIES
vdda vdda 0 {vdd}
vddb vddb 0 pwl(0 0 100u {vdd})
vbench vbench 0 {vdd}

* CLOCK
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 249n 500n)
xclk clk_in 0 0 vbench vbench clk_ref sky130_fd_sc_hd__buf_2

* CASE A, ZERO-CURRENT STATE
vpua pua 0 {vdd}
xnoca vdda 0 pua clk_ref phi1a phi1a_b phi2a phi2a_b noc
xcapa c_refa c_osca c_fa 0 cap_array
xcorea vdda 0 pua 0 0 phi1a phi1a_b phi2a phi2a_b c_refa c_fa vbpa vbpca vbna vbnca ptat_core
xclampa vdda 0 pua 0 vbpa vbpca vaa vba clamp_ref
cvaa vaa 0 50f
cvba vba 0 50f
rosca c_osca 0 1g
xpa pa_m vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpac pa_d vbpca pa_m vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpa pa_d 0 0

.ic v(vbpa)={vdd} v(vbpca)={vdd} v(vbna)=0 v(vbnca)=0 v(xcorea.na)=0 v(xcorea.m0)=0 v(xcorea.nd)=0
+ v(c_fa)=0 v(c_refa)=0 v(vaa)=0 v(vba)=0

* CASE B, SUPPLY RAMP
* pu follows the ramp through the output resistance of a logic driver.
rpub vddb pub 1k
xnocb vddb 0 pub clk_ref phi1b phi1b_b phi2b phi2b_b noc
xcapb c_refb c_oscb c_fb 0 cap_array
xcoreb vddb 0 pub 0 0 phi1b phi1b_b phi2b phi2b_b c_refb c_fb vbpb vbpcb vbnb vbncb ptat_core
xclampb vddb 0 pub 0 vbpb vbpcb vab vbb clamp_ref
cvab vab 0 50f
cvbb vbb 0 50f
roscb c_oscb 0 1g
xpb pb_m vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbc pb_d vbpcb pb_m vddb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpb pb_d 0 0

.save i(vpa) i(vpb)

.control
tran 10n 130u

* FINAL CURRENTS, LAST 10 REFERENCE CYCLES
meas tran ia_end avg i(vpa) from=125.01u to=130.01u
meas tran ib_end avg i(vpb) from=125.01u to=130.01u

* START TIME
* The end of the last reference cycle whose mean copy current lies more than 10% from the final
* value, counted from release (case a) or from the end of the ramp (case b). A final current
* under 20 nA means the core never started, and the figure is set to 1000 us.
let last_a = 0
let last_b = 0
let k = 0
while k < 259
  let t1 = 10e-9 + k*500e-9
  let t2 = t1 + 500e-9
  meas tran cyc_a avg i(vpa) from=$&t1 to=$&t2
  meas tran cyc_b avg i(vpb) from=$&t1 to=$&t2
  if abs(cyc_a - ia_end) > 0.1*abs(ia_end)
    let last_a = t2
  end
  if abs(cyc_b - ib_end) > 0.1*abs(ib_end)
    let last_b = t2
  end
  let k = k + 1
end
let start_a = 1e6*last_a
let start_b = 1e6*(last_b - 100e-6)
if start_b < 0
  let start_b = 0
end
if abs(ia_end) < 20e-9
  let start_a = 1000
end
if abs(ib_end) < 20e-9
  let start_b = 1000
end

let i_final_a_na = 1e9*ia_end
let i_final_b_na = 1e9*ib_end
echo "i_final_zero_na = $&i_final_a_na"
echo "i_final_ramp_na = $&i_final_b_na"
echo "start_us = $&start_a"
echo "start_us = $&start_b"
.endc
.end
