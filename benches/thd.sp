* CFOA harmonic distortion
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}
.csparam out_target_vpp = 0.4

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1 sin({vdd/2} 40m 1meg)
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Use KLU, four times faster
.option klu

.control
save v(inp) v(out)

* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Scale OUT to 400 mVpp
ac lin 1 1meg 1meg
let amplitude = out_target_vpp/(2*mag(v(out)))
set small_signal_amplitude = $&amplitude
alter @vsrc[sin] = [ $&mid_supply $&amplitude 1e6 ]

* Rescale once by the fundamental of a first run, because OUT compresses at full swing.
tran 4n 3u 0 4n
let in_phase = v(out)*sin(2*pi*1e6*time)
let quadrature = v(out)*cos(2*pi*1e6*time)
meas tran in_phase_integral integ in_phase from=2u to=3u
meas tran quadrature_integral integ quadrature from=2u to=3u
let first_vpp = 4*sqrt(in_phase_integral^2 + quadrature_integral^2)/1u
let amplitude = $small_signal_amplitude*out_target_vpp/first_vpp
let inp_vpp_mv = 2e3*amplitude
alter @vsrc[sin] = [ $&mid_supply $&amplitude 1e6 ]
echo "inp_vpp_mv = $&inp_vpp_mv"

* Run five periods for thd.py
* Keep the 2 ns step, because a 4 ns step moves THD by up to 0.04 dB.
tran 2n 5u 0 2n
meas tran out_vpp pp v(out) from=1u to=5u
let out_vpp_mv = 1e3*out_vpp
echo "out_vpp_mv = $&out_vpp_mv"
wrdata thd.txt v(out)
.endc
.end
