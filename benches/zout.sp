* CFOA closed-loop output impedance
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Test current into OUT
itest 0 OUT dc 0 ac 1

* Use KLU, four times faster
.option klu

.control
save v(out)
ac dec 20 1e3 1e8

* Read the spot values
let zout = mag(v(out))
meas ac zout_10k_ohm find zout at=1e4
meas ac zout_1meg_ohm find zout at=1e6
meas ac zout_10meg_ohm find zout at=1e7
meas ac zout_30meg_ohm find zout at=3e7
echo "zout_10k_ohm = $&zout_10k_ohm"
echo "zout_1meg_ohm = $&zout_1meg_ohm"
echo "zout_10meg_ohm = $&zout_10meg_ohm"
echo "zout_30meg_ohm = $&zout_30meg_ohm"

* Write the curve
set wr_vecnames
set wr_singlescale
wrdata zout.txt zout
.endc
.end
