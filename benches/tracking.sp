* CFOA input follower tracking
.include cells/cfoa.sp

* input ramp with end holds
* Ramp at 0.2 mV/us instead of a DC sweep, which solves an operating point at every step.
.param input_low = 0.35
.param input_high = {vdd - 0.35}
.param ramp_slope = 200
.param hold = 20u
.param ramp_time = {(input_high - input_low)/ramp_slope}
.param step_time = 5u
.csparam hold_end = {hold}
.csparam ramp_end = {hold + ramp_time}
.csparam run_end = {2*hold + ramp_time}
.csparam step_time = {step_time}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 pwl(0 {input_low} {hold} {input_low} {hold + ramp_time} {input_high} {2*hold + ramp_time} {input_high})
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa
cload OUT 0 2p

* Use KLU, four times faster
.option klu

.control
save v(inp) v(inm)
tran $&step_time $&run_end 0 $&step_time

* Read the error after settling
let offset_mv = 1e3*(v(inm) - v(inp))
let error_mv = abs(offset_mv)
let settled = time ge hold_end
let err_mv = vecmax(error_mv*settled)
meas tran err_low_mv find error_mv at=$&hold_end
let last = length(error_mv) - 1
let err_high_mv = error_mv[last]
echo "err_mv = $&err_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_high_mv = $&err_high_mv"

* Check range, step and lag
let inp_low_v = v(inp)[0]
let inp_high_v = v(inp)[last]
let input_step = abs(v(inp)[1,last] - v(inp)[0,last - 1])
let step_mv = 1e3*vecmax(input_step)
meas tran offset_ramp_end_mv find offset_mv at=$&ramp_end
let lag_mv = abs(offset_ramp_end_mv - offset_mv[last])
echo "inp_low_v = $&inp_low_v"
echo "inp_high_v = $&inp_high_v"
echo "step_mv = $&step_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
