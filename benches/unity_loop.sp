* CFOA closed-loop response at unity gain
.include cells/cfoa.sp

* 2 pF load, no R_G
* R_G is left out, because its length is infinite at 0 dB.
cload OUT 0 2p

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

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

* Read the follower's peaking
let xfol = db(v(inm)/v(inp))
meas ac xfol_lf_db find xfol at=1e5
meas ac xfol_max_db max xfol
let xfol_peaking_db = xfol_max_db - xfol_lf_db
let gain_err_db = gain_lf_db
echo "gain_db = $&gain_lf_db"
echo "gain_err_db = $&gain_err_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "xfol_peaking_db = $&xfol_peaking_db"
.endc
.end
