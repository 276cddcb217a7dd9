* CFOA supply rejection
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

* Ripple on the supply alone, with INP and VREF held at AC ground
vdd VDD 0 dc {vdd} ac 1
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 0
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* KLU solves the extracted netlists about four times faster than the default solver
.option klu

.control
save v(out)
ac dec 10 1e4 1e8

* Read the supply gain at both spot frequencies and keep the worse
let supply_db = db(v(out))
meas ac supply_100k_db find supply_db at=1e5
meas ac supply_1meg_db find supply_db at=1e6
let supply_gain_db = max(supply_100k_db, supply_1meg_db)
echo "supply_100k_db = $&supply_100k_db"
echo "supply_1meg_db = $&supply_1meg_db"
echo "supply_gain_db = $&supply_gain_db"
.endc
.end
