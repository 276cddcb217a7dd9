* Input follower output impedance
.include cells/cfoa.sp
.param ibias_ua = 10

vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1e-6}
vsrc SRC 0 {vdd/2}
rsrc SRC INP 1k

* follower as in the top
xbias IBIAS 0 VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD 0 cfoa_bias
xxfol INP X GP GN VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_xfol
xcfol GP GN X Z VCPO VCN VDD 0 cfoa_cfol
xrs X INM 0 sky130_fd_pr__res_high_po w=1.41 l={rs_length}
vz Z 0 {vdd/2}

* test currents, one per run
ix 0 X dc 0 ac 1
iinm 0 INM dc 0 ac 0

.control
save v(x) v(inm) i(vz)

* Read Z_X and copy gain
ac dec 100 1e4 1e9
let r = real(v(x))
let l_uh = 1e6*imag(v(x))/(2*pi*frequency)
let copy = mag(i(vz))
meas ac zx_r_100khz_ohm find r at=1e5
meas ac zx_r_10mhz_ohm find r at=1e7
meas ac zx_r_35mhz_ohm find r at=3.5e7
meas ac zx_l_10mhz_uh find l_uh at=1e7
meas ac zx_l_35mhz_uh find l_uh at=3.5e7
meas ac copy_gain find copy at=1e5

* Drive INM through R_S
alter @ix[acmag] = 0
alter @iinm[acmag] = 1
ac dec 100 1e4 1e9
let r = real(v(inm))
let l_uh = 1e6*imag(v(inm))/(2*pi*frequency)
meas ac zinm_r_100khz_ohm find r at=1e5
meas ac zinm_r_10mhz_ohm find r at=1e7
meas ac zinm_r_35mhz_ohm find r at=3.5e7
meas ac zinm_l_10mhz_uh find l_uh at=1e7
meas ac zinm_l_35mhz_uh find l_uh at=3.5e7
.endc
.end
