* CFOA supply drop across the drawn core's wiring
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

* mid-supply quiescent point
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
* Write the operating point
set filetype=ascii
op
write supply_drop.raw
.endc
.end
