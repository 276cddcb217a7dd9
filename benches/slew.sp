* CFOA slew rate
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

* input step from output levels
.param out_start = 0.37
.param out_stop = 0.77
.param inp_low = {vdd/2 + (out_start - vdd/2)/gain_lin}
.param inp_high = {vdd/2 + (out_stop - vdd/2)/gain_lin}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {inp_low} ac 1 pulse({inp_low} {inp_high} 200n 2n 2n 1u 2u)
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(inp) v(out)

* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Take the peak rising slope
tran 0.1n 600n 0 0.2n
let slope = deriv(v(out))
meas tran slope_max max slope from=190n to=500n
meas tran out_low find v(out) at=190n
meas tran out_high find v(out) at=600n
let sr_vus = slope_max/1e6
echo "sr_vus = $&sr_vus"
.endc
.end
