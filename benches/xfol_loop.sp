* Input follower loop with its copies
.include cells/cfoa.sp

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k

* input follower and copies, Z held at mid-supply
xbias IBIAS VBP VCP VCPO VCN VQP VDD 0 cfoa_bias
xxfol INP INM GP GN IBIAS VBP VCP VQP VDD 0 cfoa_xfol
xcfol GP GN INM Z VCPO VCN VDD 0 cfoa_cfol
vz Z 0 {vdd/2}

* gain network seen from INM: R_F alone, and R_F || R_G at 6 dB and 20 dB
.param r_load = 12.2k
rload INM LOAD {r_load}
vload LOAD 0 {vdd/2}

.control
* Sweep the load from light to heavy, printing each result before the next run replaces it
alterparam r_load = 12.2k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac peak_light_db max response
echo "peak_light_db = $&peak_light_db"
alterparam r_load = 6.1k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac peak_mid_db max response
echo "peak_mid_db = $&peak_mid_db"
alterparam r_load = 1.22k
reset
ac dec 40 1e5 2e9
let response = db(v(inm)/v(inp))
meas ac peak_heavy_db max response
let bw = response + 3
meas ac bw_heavy_hz when bw=0 fall=1
let bw_heavy_mhz = bw_heavy_hz/1e6
echo "peak_heavy_db = $&peak_heavy_db"
echo "bw_heavy_mhz = $&bw_heavy_mhz"
.endc
.end
