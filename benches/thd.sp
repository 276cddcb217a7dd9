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

.control
save v(inp) v(out)

* Read the gain that the network sets
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Scale the source by its gain to OUT at 1 MHz, so that OUT carries 400 mVpp
ac lin 1 1meg 1meg
let amplitude = out_target_vpp/(2*mag(v(out)))
set small_signal_amplitude = $&amplitude
alter @vsrc[sin] = [ $&mid_supply $&amplitude 1e6 ]

* Rescale once by the fundamental of a first run, because the output compresses at full swing
tran 2n 6u 0 2n
let in_phase = v(out)*sin(2*pi*1e6*time)
let quadrature = v(out)*cos(2*pi*1e6*time)
meas tran in_phase_integral integ in_phase from=2u to=6u
meas tran quadrature_integral integ quadrature from=2u to=6u
let first_vpp = 4*sqrt(in_phase_integral^2 + quadrature_integral^2)/4u
let amplitude = $small_signal_amplitude*out_target_vpp/first_vpp
let inp_vpp_mv = 2e3*amplitude
alter @vsrc[sin] = [ $&mid_supply $&amplitude 1e6 ]
echo "inp_vpp_mv = $&inp_vpp_mv"

* Run six whole periods with a fixed step for the post script
tran 2n 6u 0 2n
meas tran out_vpp pp v(out) from=2u to=6u
let out_vpp_mv = 1e3*out_vpp
echo "out_vpp_mv = $&out_vpp_mv"
wrdata thd.txt v(out)
.endc
.end
