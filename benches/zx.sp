* Input follower output impedance
.include cells/cfoa.sp

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 {vdd/2}
rsrc SRC INP 1k

* input follower and copies, Z held at mid-supply
xbias IBIAS VBP VCP VCPO VCN VQP VDD 0 cfoa_bias
xxfol INP INM GP GN IBIAS VBP VCP VQP VDD 0 cfoa_xfol
xcfol GP GN INM Z VCPO VCN VDD 0 cfoa_cfol
vz Z 0 {vdd/2}

* gain network of the 20 dB connection, R_F || R_G to mid-supply
rnet INM NET 1.2k
vnet NET 0 {vdd/2}

* test current
itest 0 INM dc 0 ac 1

.control
ac dec 20 1e4 1e9
let zx = mag(v(inm))
let zx_ohm_copy = mag(i(vz))
meas ac zx_100khz_ohm find zx at=1e5
meas ac zx_10mhz_ohm find zx at=1e7
meas ac zx_35mhz_ohm find zx at=3.5e7
meas ac copy_gain find zx_ohm_copy at=1e5
let l_uh = zx_35mhz_ohm/(2*3.14159265*3.5e7)*1e6
echo "zx_100khz_ohm = $&zx_100khz_ohm"
echo "zx_10mhz_ohm = $&zx_10mhz_ohm"
echo "zx_35mhz_ohm = $&zx_35mhz_ohm"
echo "zx_inductance_uh = $&l_uh"
echo "copy_gain = $&copy_gain"
.endc
.end
