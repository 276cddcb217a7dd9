* CFOA closed-loop response record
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
save v(inp) v(out)
set wr_singlescale
set wr_vecnames

* Write magnitude and phase
ac dec 40 1e4 1e9
let response = v(out)/v(inp)
let magnitude_db = db(response)
let phase_deg = 180/pi*cph(response)
wrdata response.txt magnitude_db phase_deg

* Check the low-frequency gain
meas ac gain_lf_db find magnitude_db at=1e5
echo "gain_db = $&gain_lf_db"
.endc
.end
