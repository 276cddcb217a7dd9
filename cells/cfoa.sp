* CFOA top level

* R_F and R_S lengths
* Keep these names, because the benches and the layout script read them.
.param rf_length = 37.81
.param rs_length = 1.0

.subckt cfoa INP INM OUT IBIAS PD VDD VSS

* bias and followers
xbias IBIAS PD VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD VSS cfoa_bias
xxfol INP X GP GN VTN VBP VCP VQP PD HOLD HOLD_B VDD VSS cfoa_xfol
xcfol GP GN X Z VCPO VCN VDD VSS cfoa_cfol
xofol Z OUT VTN VBP VCP VQP PD HOLD HOLD_B VDD VSS cfoa_ofol

* feedback resistor, 9.0 kOhm
* The kit adds a 221 Ohm head at w = 1.41 um, so l is solved from head + 325 (l + 0.247)/1.409.
xrf OUT INM VSS sky130_fd_pr__res_high_po w=1.41 l={rf_length}

* series resistor R_S, 0.5 kOhm
* It sits outside the follower loop and gives Z_X the real part L/(R_F C_Z) that damps V(INM).
xrs X INM VSS sky130_fd_pr__res_high_po w=1.41 l={rs_length}

.ends cfoa
