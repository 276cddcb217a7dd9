* CFOA input offset and bias current
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS VDD 0 cfoa

.control
save v(inp) v(inm) v(out) i(vref) @r.xdut.xrf.rbody[i]

* Read the gain that the network sets
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Read the quiescent point from a settled transient, which cannot fall back silently as op can
tran 50n 4u 0 50n
let offset = v(inm) - v(inp)
meas tran offset_v avg offset from=3u to=4u
let vos_mv = 1e3*offset_v
echo "vos_mv = $&vos_mv"

* Sum the currents that leave INM through R_G and R_F
* R_F is read at the kit resistor, whose sheet resistance moves with corner and mismatch, and its body current runs from OUT into INM
meas tran rg_current avg i(vref) from=3u to=4u
let rf = @r.xdut.xrf.rbody[i]
meas tran rf_current avg rf from=3u to=4u
let ib_ua = 1e6*(rg_current - rf_current)
echo "ib_ua = $&ib_ua"
.endc
.end
