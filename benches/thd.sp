* CFOA harmonic distortion
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1 sin({vdd/2} 40m 1meg)
rsrc SRC INP 1k
xdut INP INM OUT IBIAS VDD 0 cfoa

.control
save v(inp) v(out)

* Read the gain that the network sets
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Run six whole periods with a fixed step for the post script
tran 2n 6u 0 2n
meas tran out_vpp pp v(out) from=2u to=6u
let out_vpp_mv = 1e3*out_vpp
echo "out_vpp_mv = $&out_vpp_mv"
wrdata thd.txt v(out)
.endc
.end
