* CFOA closed-loop response
.param gain_db = 14
.param ibias_ua = 10
.param gain_set = {gain_db}
.csparam gain_nominal = {gain_set}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS {ibias_ua*1e-6}
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
* Sweep the closed loop
ac dec 40 1e4 1e9
let gain = db(v(out))
meas ac gain_lf_db find gain at=1e5
meas ac gain_max_db max gain
let gain_3db = gain_lf_db - 3
meas ac bw_hz when gain=gain_3db fall=last
let bw_mhz = bw_hz/1e6
let peaking_db = gain_max_db - gain_lf_db

* Read the followers' peaking
let xfol = db(v(inm)/v(inp))
meas ac xfol_lf_db find xfol at=1e5
meas ac xfol_max_db max xfol
let xfol_peaking_db = xfol_max_db - xfol_lf_db
let ofol = db(v(out)/v(xdut.z))
meas ac ofol_lf_db find ofol at=1e5
meas ac ofol_max_db max ofol
let ofol_peaking_db = ofol_max_db - ofol_lf_db

* Take gain error, worst peaking
let gain_err_db = gain_lf_db - gain_nominal
let worst_peaking_db = peaking_db
if xfol_peaking_db > worst_peaking_db
  let worst_peaking_db = xfol_peaking_db
end
if ofol_peaking_db > worst_peaking_db
  let worst_peaking_db = ofol_peaking_db
end
echo "gain_db = $&gain_lf_db"
echo "gain_err_db = $&gain_err_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "xfol_peaking_db = $&xfol_peaking_db"
echo "ofol_peaking_db = $&ofol_peaking_db"
echo "worst_peaking_db = $&worst_peaking_db"
.endc
.end
