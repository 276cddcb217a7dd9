* Current follower output resistance
.include cells/cfoa.sp

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 {vdd/2}
rsrc SRC INP 1k

* follower as in the top
xbias IBIAS 0 VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD 0 cfoa_bias
xxfol INP X GP GN VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_xfol
xcfol GP GN X Z VCPO VCN VDD 0 cfoa_cfol
xrs X INM 0 sky130_fd_pr__res_high_po w=1.41 l={rs_length}
rnet INM NET 2.4k
vnet NET 0 {vdd/2}

* test voltage over Z's range
vz Z 0 dc {vdd/2} ac 1

.control
alter vz dc = 0.37
ac lin 1 1e3 1e3
let z0_low_kohm = 1e-3/mag(i(vz))
echo "z0_low_kohm = $&z0_low_kohm"

alter vz dc = 0.6
ac lin 1 1e3 1e3
let z0_mid_kohm = 1e-3/mag(i(vz))
echo "z0_mid_kohm = $&z0_mid_kohm"

alter vz dc = 0.8
ac lin 1 1e3 1e3
let z0_high_kohm = 1e-3/mag(i(vz))
echo "z0_high_kohm = $&z0_high_kohm"
.endc
.end
