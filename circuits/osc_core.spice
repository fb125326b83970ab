.subckt osc_core vdd vdd_sw vss pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
+ va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref

* PTAT REFERENCE
xptat vdd vss pu pu_b startup phi1 phi1_b phi2 phi2_b c_ref c_f vbp vbpc vbn vbnc ptat_core
xcaps c_ref vtri c_f vss cap_array

* TRIANGLE
xint vdd vss pu pu_b vbp vbpc vbn chg set_tri va_buf vb_buf vtri vref integrator
xcmp vdd vdd_sw vss pu pu_b comp_en vbn vbp vref vtri chg comparator

.ends osc_core
