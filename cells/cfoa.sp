* CFOA top level

* R_F length, also read by the benches to size R_G
.param rf_length = 50.8

.subckt cfoa INP INM OUT IBIAS VDD VSS

xbias IBIAS VBP VCP VCPO VCN VQP VDD VSS cfoa_bias
xxfol INP INM GP GN IBIAS VBP VCP VCPO VCN VQP VDD VSS cfoa_xfol
xcfol GP GN Z VCPO VCN VDD VSS cfoa_cfol
xofol Z OUT IBIAS VBP VCP VQP VDD VSS cfoa_ofol

* feedback resistor, 12.0 kOhm
* the kit model adds a 221 Ohm head at w = 1.41 um, so l is solved from head + 325 (l + 0.247)/1.409
xrf OUT INM VSS sky130_fd_pr__res_high_po w=1.41 l={rf_length}

* wire load estimate
cw1 GP VSS 30f
cw2 GN VSS 30f
cw3 Z VSS 20f

.ends cfoa
