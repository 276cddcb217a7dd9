* CFOA power-down current and wake-up
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}
.csparam release = 6.005u

* Ramp up, then release PD
vdd VDD 0 pwl(0 0 1u {vdd})
vpd PD_SOURCE 0 pwl(0 0 1u {vdd} 6u {vdd} 6.01u 0)
rpd PD_SOURCE PD 1k
vsrc SRC 0 pwl(0 0 1u {vdd/2})
rsrc SRC INP 1k
xdut INP INM OUT IBIAS PD VDD 0 cfoa

* kit PMOS bias mirror
* Its reference leg has its own supply, so that only the output device is counted.
vbias_supply VDD_BIAS 0 pwl(0 0 1u {vdd})
ireference BIAS_GATE 0 pwl(0 0 1u 10u)
xmbias_reference BIAS_GATE BIAS_GATE VDD_BIAS VDD_BIAS sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbias_output IBIAS BIAS_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Use KLU, four times faster
.option klu

.control
save v(pd) v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo) i(vdd) v(ibias) v(xdut.hold)

* Ramp VREF too, because the gain network holds it at a fixed mid-supply.
alter @vref[pwl] = [ 0 0 1u $&mid_supply ]

* Start from the unpowered state
tran 20n 20u 0 20n uic

* Read the power-down current
meas tran idd_pd avg i(vdd) from=4u to=6u
let idd_pd_ua = -1e6*idd_pd
echo "idd_pd_ua = $&idd_pd_ua"
meas tran ibias_pin_off find v(ibias) at=6u
echo "ibias_pin_pd_v = $&ibias_pin_off"
meas tran ibias_pin_on find v(ibias) at=20u
echo "ibias_pin_v = $&ibias_pin_on"

* Read the hold delay
meas tran hold_fall when v(xdut.hold)=mid_supply fall=last
let hold_us = 1e6*(hold_fall - release)
echo "hold_us = $&hold_us"
set wr_vecnames
wrdata powerdown.txt v(pd) v(out) v(xdut.gp) v(xdut.vqp) v(xdut.xofol.gpo)
.endc
.end
