* CFOA model blocks
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
* Keep the source resistor noiseless, because the model adds its noise itself.
rsrc SRC INP 1k noisy=0

* blocks as in the top
xbias IBIAS 0 VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD 0 cfoa_bias
xxfol INP X GP GN VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_xfol
xcfol GP GN X Z VCPO VCN VDD 0 cfoa_cfol
xofol Z ZOUT VTN VBP VCP VQP 0 HOLD HOLD_B VDD 0 cfoa_ofol
xrs X FOLLOWER 0 sky130_fd_pr__res_high_po w=1.41 l={rs_length}
vz Z 0 dc {vdd/2} ac 0
iinm 0 FOLLOWER dc 0 ac 0

* output follower load
xrf_load ZOUT RF_END 0 sky130_fd_pr__res_high_po w=1.41 l={rf_length}
vrf_end RF_END 0 {vdd/2}
czout ZOUT 0 2p

* Z current as a voltage
hz ZCURRENT 0 vz 1

* gain network copy, 1 V
vnetwork OUT 0 {vdd/2 + 1}
xrf_network OUT INM 0 sky130_fd_pr__res_high_po w=1.41 l={rf_length}

.control
* Add no save line, because one stops every noise run below.
set wr_vecnames
set wr_singlescale

* Read R_F and R_G
op
let rf_ohm = (v(out) - v(inm))/(-i(vnetwork))
let rg_ohm = (v(inm) - v(vref))/(-i(vnetwork))
echo "rf_ohm = $&rf_ohm"
echo "rg_ohm = $&rg_ohm"

* Drive INP
ac dec 20 1e4 1e9
let follower = v(follower)
let copied = i(vz)
wrdata model_source.txt real(follower) imag(follower) real(copied) imag(copied)

* Drive INM with a current
alter vsrc acmag = 0
alter iinm acmag = 1
ac dec 20 1e4 1e9
let follower = v(follower)
let inner = v(x)
let copied = i(vz)
wrdata model_inm.txt real(follower) imag(follower) real(inner) imag(inner) real(copied) imag(copied)

* Drive Z
alter iinm acmag = 0
alter vz acmag = 1
ac dec 20 1e4 1e9
let admittance = -i(vz)
let output = v(zout)
wrdata model_z.txt real(admittance) imag(admittance) real(output) imag(output)
alter vz acmag = 0

* Read each block's noise
noise v(follower) vsrc dec 10 1e4 1e8 1
setplot previous
wrdata model_noise_follower.txt onoise_spectrum
noise v(zcurrent) vsrc dec 10 1e4 1e8 1
setplot previous
wrdata model_noise_z.txt onoise_spectrum
noise v(zout) vsrc dec 10 1e4 1e8 1
setplot previous
wrdata model_noise_output.txt onoise_spectrum
.endc
.end
