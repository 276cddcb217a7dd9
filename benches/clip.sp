* CFOA recovery after the output clips
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.param overdrive = 0.25
.param edge = 10n
.csparam high_release = {3u + edge/2}
.csparam high_end = 15u
.csparam low_release = {17u + edge/2}
.csparam low_end = 29u

* Clip OUT high, then low
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 pwl(0 {vdd/2} 1u {vdd/2} {1u + edge} {vdd/2 + overdrive} 3u {vdd/2 + overdrive}
+ {3u + edge} {vdd/2} 15u {vdd/2} {15u + edge} {vdd/2 - overdrive} 17u {vdd/2 - overdrive}
+ {17u + edge} {vdd/2} 29u {vdd/2})
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo)
tran 5n 29u 0 5n

let index = vector(length(time))
let gp_error = abs(v(xdut.gp) - v(xdut.vqp))
let gpo_error = abs(v(xdut.xofol.gpo) - v(xdut.vqp))

* Time the release from the high rail
* OUT is compared with its own value at the end of the window and each gate with VQP.
meas tran out_idle_high find v(out) at=$&high_end
let window = (time gt high_release) * (time le high_end)
let outside = window * (abs(v(out) - out_idle_high) gt 0.01)
let last = vecmax(outside*index)
let out_high_ns = 1e9*(time[last + 1] - high_release)
let outside = window * (gp_error gt 1m)
let last = vecmax(outside*index)
let gp_high_us = 1e6*(time[last + 1] - high_release)
let outside = window * (gpo_error gt 1m)
let last = vecmax(outside*index)
let gpo_high_us = 1e6*(time[last + 1] - high_release)
echo "out_high_ns = $&out_high_ns"
echo "gp_high_us = $&gp_high_us"
echo "gpo_high_us = $&gpo_high_us"

* Time the release from the low rail
meas tran out_idle_low find v(out) at=$&low_end
let window = (time gt low_release) * (time le low_end)
let outside = window * (abs(v(out) - out_idle_low) gt 0.01)
let last = vecmax(outside*index)
let out_low_ns = 1e9*(time[last + 1] - low_release)
let outside = window * (gp_error gt 1m)
let last = vecmax(outside*index)
let gp_low_us = 1e6*(time[last + 1] - low_release)
let outside = window * (gpo_error gt 1m)
let last = vecmax(outside*index)
let gpo_low_us = 1e6*(time[last + 1] - low_release)
echo "out_low_ns = $&out_low_ns"
echo "gp_low_us = $&gp_low_us"
echo "gpo_low_us = $&gpo_low_us"

* Check the gates settled by each window end
meas tran gp_end_high find gp_error at=$&high_end
meas tran gpo_end_high find gpo_error at=$&high_end
meas tran gp_end_low find gp_error at=$&low_end
meas tran gpo_end_low find gpo_error at=$&low_end
let gate_end_mv = 1e3*max(max(gp_end_high, gpo_end_high), max(gp_end_low, gpo_end_low))
echo "gate_end_mv = $&gate_end_mv"
.endc
.end
