* CFOA mode changes through power-down
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}
.csparam supply = {vdd}
.csparam clip_input = {vdd/2 + 0.15}

vdd VDD 0 pwl(0 0 1u {vdd})
vpd PD_SOURCE 0 0
rpd PD_SOURCE PD 1k
vsrc SRC 0 pwl(0 0 1u {vdd/2})
rsrc SRC INP 1k
ibias VDD IBIAS pwl(0 0 1u 10u)
xdut INP INM OUT IBIAS PD VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(pd) v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo)
alter @vref[pwl] = [ 0 0 1u $&mid_supply ]

* Ramp up with PD low
tran 20n 30u 0 20n uic
meas tran idle_out find v(out) at=30u
meas tran idle_gp find v(xdut.gp) at=30u
meas tran idle_gpo find v(xdut.xofol.gpo) at=30u
set idle_out = $&idle_out
set idle_gp = $&idle_gp
set idle_gpo = $&idle_gpo
echo "idle_out_v = $&idle_out"

* Release PD at 10 us
alter @vpd[pwl] = [ 0 0 1u $&supply 10u $&supply 10.01u 0 ]
tran 20n 30u 0 20n uic
meas tran off_out find v(out) at=9u
meas tran off_gp find v(xdut.gp) at=9u
meas tran off_gpo find v(xdut.xofol.gpo) at=9u
meas tran released_out find v(out) at=30u
meas tran released_gp find v(xdut.gp) at=30u
meas tran released_gpo find v(xdut.xofol.gpo) at=30u
let released_diff_mv = 1e3*max(abs(released_out - $idle_out), max(abs(released_gp - $idle_gp), abs(released_gpo - $idle_gpo)))
echo "off_out_v = $&off_out"
echo "off_gp_v = $&off_gp"
echo "off_gpo_v = $&off_gpo"
echo "released_diff_mv = $&released_diff_mv"

* Power down while clipped
alter @vpd[pwl] = [ 0 0 8u 0 8.01u $&supply 14u $&supply 14.01u 0 ]
alter @vsrc[pwl] = [ 0 0 1u $&mid_supply 2u $&mid_supply 2.01u $&clip_input 20u $&clip_input 20.01u $&mid_supply ]
tran 20n 40u 0 20n uic
meas tran clipped_out find v(out) at=7.9u
meas tran clipped_off_out find v(out) at=13.9u
meas tran clipped_again_out find v(out) at=19.9u
meas tran recovered_out find v(out) at=40u
meas tran recovered_gp find v(xdut.gp) at=40u
meas tran recovered_gpo find v(xdut.xofol.gpo) at=40u
let recovered_diff_mv = 1e3*max(abs(recovered_out - $idle_out), max(abs(recovered_gp - $idle_gp), abs(recovered_gpo - $idle_gpo)))
let out_error = abs(v(out) - $idle_out)
meas tran out_settled when out_error=10m fall=last
let clip_recovery_us = 1e6*(out_settled - 20.005e-6)
echo "clipped_out_v = $&clipped_out"
echo "clipped_off_out_v = $&clipped_off_out"
echo "clipped_again_out_v = $&clipped_again_out"
echo "clip_recovery_us = $&clip_recovery_us"
echo "recovered_diff_mv = $&recovered_diff_mv"
.endc
.end
