* CFOA power-up of the quasi-floating gates
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}

* Ramp every source from zero
vdd VDD 0 pwl(0 0 1u {vdd})
ibias VDD IBIAS pwl(0 0 1u 10u)
vsrc SRC 0 pwl(0 0 1u {vdd/2})
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo)

* Ramp VREF too, because the gain network holds it at a fixed mid-supply.
alter @vref[pwl] = [ 0 0 1u $&mid_supply ]

* Start unpowered
tran 20n 22u 0 20n uic
meas tran out_settled find v(out) at=20u

* Time OUT into 10 mV and 1 mV
let index = vector(length(time))
let last = length(time) - 1
let outside = abs(v(out) - v(out)[last]) gt 0.01
let exit = vecmax(outside*index)
let power_on_us = 1e6*time[exit + 1]
echo "power_on_us = $&power_on_us"
let outside = abs(v(out) - v(out)[last]) gt 0.001
let exit = vecmax(outside*index)
let power_on_fine_us = 1e6*time[exit + 1]
echo "power_on_fine_us = $&power_on_fine_us"
wrdata startup.txt v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo) v(xdut.vqp)
.endc
.end
