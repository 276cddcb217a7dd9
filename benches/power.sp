* CFOA quiescent power
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam supply = {vdd}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(inp) v(out) i(vdd)

* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Average the settled supply current
tran 100n 10u 0 100n
meas tran supply_current avg i(vdd) from=6u to=10u
let power_mw = -1e3*supply*supply_current
let idd_ua = -1e6*supply_current
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"
.endc
.end
