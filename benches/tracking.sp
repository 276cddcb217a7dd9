* CFOA input follower tracking
.include cells/cfoa.sp
.csparam input_low = 0.35
.csparam input_high = {vdd - 0.35}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa
cload OUT 0 2p

.control
save v(inp) v(inm)

* Step 10 mV because the run's HSPICE mode solves a full operating point at every step
dc vsrc $&input_low $&input_high 10m

* Tracking error over the range and at its ends
let error_mv = 1e3*abs(v(inm) - v(inp))
let last = length(error_mv) - 1
let err_mv = vecmax(error_mv)
let err_low_mv = error_mv[0]
let err_high_mv = error_mv[last]
echo "err_mv = $&err_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_high_mv = $&err_high_mv"
.endc
.end
