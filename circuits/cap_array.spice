.subckt cap_array c_ref c_osc c_f vss

* C_REF
* 12 units of 50 fF. C_OSC/C_REF sets the count, so both use the same unit and sit in the
* common-centroid core of an 11 x 8 array.
XCREF0 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF1 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF2 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF3 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF4 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF5 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF6 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF7 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF8 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF9 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF10 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREF11 c_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* C_OSC
* 16 units fill the common-centroid core with C_REF and put N(27 C, tt) near 1570, between the
* resolution limit at ss_cold and the 12-bit limit at ff, -40 C.
XCOSC0 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC1 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC2 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC3 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC4 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC5 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC6 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC7 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC8 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC9 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC10 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC11 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC12 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC13 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC14 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOSC15 c_osc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* C_F
* 48 units (4 C_REF) ring the core and shield it, since their own match does not matter.
XCF0 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF1 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF2 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF3 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF4 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF5 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF6 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF7 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF8 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF9 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF10 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF11 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF12 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF13 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF14 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF15 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF16 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF17 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF18 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF19 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF20 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF21 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF22 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF23 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF24 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF25 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF26 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF27 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF28 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF29 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF30 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF31 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF32 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF33 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF34 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF35 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF36 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF37 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF38 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF39 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF40 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF41 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF42 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF43 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF44 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF45 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF46 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCF47 c_f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* DUMMIES
* Twelve fill the outer ring.
XCDUM0 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM2 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM3 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM4 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM5 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM6 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM7 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM8 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM9 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM10 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDUM11 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cap_array
