* CFOA input-referred noise spectrum record
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

.control
set wr_singlescale
set wr_vecnames

* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Input noise, rsrc included
noise v(out) vsrc dec 20 1e4 1e8 1
setplot noise1
let en_nv = 1e9*inoise_spectrum
let onoise_nv = 1e9*onoise_spectrum
wrdata noise.txt en_nv onoise_nv

* Check 1 MHz, point 41
let point = 40
let frequency_hz = frequency[point]
let en_1mhz_nv = en_nv[point]
echo "en_frequency_hz = $&frequency_hz"
echo "en_1mhz_nv = $&en_1mhz_nv"
.endc
.end
