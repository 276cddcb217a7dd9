* CFOA supply rejection
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

* Ripple on VDD alone
vdd VDD 0 dc {vdd} ac 1
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 0
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(out)
ac dec 10 1e4 1e8

* Keep the worse spot frequency
let supply_db = db(v(out))
meas ac supply_100k_db find supply_db at=1e5
meas ac supply_1meg_db find supply_db at=1e6
let supply_gain_db = max(supply_100k_db, supply_1meg_db)
echo "supply_100k_db = $&supply_100k_db"
echo "supply_1meg_db = $&supply_1meg_db"
echo "supply_gain_db = $&supply_gain_db"

* Write the curve
set wr_vecnames
set wr_singlescale
wrdata supply.txt supply_db
.endc
.end
