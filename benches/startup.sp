* CFOA power-up of the quasi-floating gates
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}

* Ramp the supply, bias current and input together from zero
vdd VDD 0 pwl(0 0 1u {vdd})
ibias VDD IBIAS pwl(0 0 1u 10u)
vsrc SRC 0 pwl(0 0 1u {vdd/2})
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* KLU solves the extracted netlists about four times faster than the default solver
.option klu

.control
save v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo)

* Ramp VREF as well, since the gain network holds it at a fixed mid-supply
alter @vref[pwl] = [ 0 0 1u $&mid_supply ]

* Start from the unpowered state with every source at zero
tran 20n 22u 0 20n uic
meas tran out_settled find v(out) at=20u
wrdata startup.txt v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo) v(xdut.vqp)
.endc
.end
