* Input follower loop with its copies
.include cells/cfoa.sp
.param ibias_ua = 10

vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1e-6}
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k

* follower as in the top
xbias IBIAS 0 VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD 0 cfoa_bias
xxfol INP X GP GN VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_xfol
xcfol GP GN X Z VCPO VCN VDD 0 cfoa_cfol
xrs X INM 0 sky130_fd_pr__res_high_po w=1.41 l={rs_length}
vz Z 0 {vdd/2}

* gain network load at INM
.param r_load = 12.2k
rload INM LOAD {r_load}
vload LOAD 0 {vdd/2}

.control
* Print each result before the next run replaces it.
* Light load, R_F alone
alterparam r_load = 12.2k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac lf_light_db find response at=1e5
meas ac max_light_db max response
let peak_light_db = max_light_db - lf_light_db
echo "peak_light_db = $&peak_light_db"

* Mid load, 6 dB network
alterparam r_load = 6.1k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac lf_mid_db find response at=1e5
meas ac max_mid_db max response
let peak_mid_db = max_mid_db - lf_mid_db
echo "peak_mid_db = $&peak_mid_db"

* Heavy load, 20 dB network
alterparam r_load = 1.22k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac lf_heavy_db find response at=1e5
meas ac max_heavy_db max response
let peak_heavy_db = max_heavy_db - lf_heavy_db
let bw = response - lf_heavy_db + 3
meas ac bw_heavy_hz when bw=0 fall=1
let bw_heavy_mhz = bw_heavy_hz/1e6
echo "peak_heavy_db = $&peak_heavy_db"
echo "bw_heavy_mhz = $&bw_heavy_mhz"
.endc
.end
