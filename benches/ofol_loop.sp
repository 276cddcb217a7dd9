* Output follower loop
.include cells/cfoa.sp
.param ibias_ua = 10
.param cload_pf = 2

vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1e-6}
xbias IBIAS 0 VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD 0 cfoa_bias
xofol Z OUT VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_ofol

* Z source and OUT load
vz Z 0 dc {vdd/2} ac 1
rload OUT LOAD 12.2k
vload LOAD 0 {vdd/2}
cload OUT 0 {cload_pf*1e-12}

.control
* Read peaking and bandwidth
ac dec 40 1e5 2e9
let response = db(v(out))
meas ac gain_lf_db find response at=1e5
meas ac gain_max_db max response
let peak_db = gain_max_db - gain_lf_db
let bw = response - gain_lf_db + 3
meas ac bw_hz when bw=0 fall=1
let bw_mhz = bw_hz/1e6
echo "peak_db = $&peak_db"
echo "bw_mhz = $&bw_mhz"

* Read the lag at crossover
let lag = -180/pi*cph(v(out))
meas ac lag_50mhz_deg find lag at=5e7
meas ac lag_100mhz_deg find lag at=1e8
.endc
.end
