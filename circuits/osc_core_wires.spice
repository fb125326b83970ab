* Wire loads of the osc_core level, estimated until the core is drawn.
.subckt osc_core_wires vdd vdd_sw vss pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref
cw_vtri vtri vss 15f        $ C_OSC top plate to integrator and comparator
cw_vref vref vss 10f        $ reference mux to comparator
cw_chg chg vss 10f          $ comparator output across the integrator switches
cw_cref c_ref vss 10f       $ switched plate run to the core
cw_cf c_f vss 10f
.ends osc_core_wires
