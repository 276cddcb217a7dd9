* CFOA input-referred noise
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

.control
* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Input noise, rsrc included
noise v(out) vsrc dec 10 1e5 1e7 1
setplot noise1

* Index 1 MHz as the eleventh point, because meas cannot read noise plots.
let point = 10
let frequency_hz = frequency[point]
let en_nv = 1e9*inoise_spectrum[point]
echo "en_frequency_hz = $&frequency_hz"
echo "en_nv = $&en_nv"

* Print the gain network's noise
* Drop the xdut.xrf line before a run on the extracted top, which renames R_F.
let rf_onoise_nv = 1e9*onoise_r.xdut.xrf.rbody[point]
let rg_onoise_nv = 1e9*onoise_r.xrg.rbody[point]
echo "rf_onoise_nv = $&rf_onoise_nv"
echo "rg_onoise_nv = $&rg_onoise_nv"
.endc
.end
