* CFOA transient gain
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} sin({vdd/2} 40m 100k)
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(inp) v(out)

* Read the last two periods
tran 20n 50u 0 20n
meas tran out_vpp pp v(out) from=30u to=50u
meas tran inp_vpp pp v(inp) from=30u to=50u
let gain = db(out_vpp/inp_vpp)
echo "gain_db = $&gain"
.endc
.end
