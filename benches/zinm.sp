* Inverting input impedance record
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
vz Z 0 {vdd/2}

* test current into INM
iinm 0 INM dc 0 ac 1

.control
save v(inm)
set wr_singlescale
set wr_vecnames

* Write R and L
ac dec 100 1e4 1e9
let zinm_r_ohm = real(v(inm))
let zinm_l_uh = 1e6*imag(v(inm))/(2*pi*real(frequency))
wrdata zinm.txt zinm_r_ohm zinm_l_uh

* Check two points
meas ac zinm_r_10mhz_ohm find zinm_r_ohm at=1e7
meas ac zinm_l_10mhz_uh find zinm_l_uh at=1e7
echo "zinm_r_10mhz_ohm = $&zinm_r_10mhz_ohm"
echo "zinm_l_10mhz_uh = $&zinm_l_10mhz_uh"
.endc
.end
