* CFOA output swing at constant gain
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc
.csparam mid_supply = {vdd/2}
.csparam sweep_low = {vdd/2 - 0.1}
.csparam sweep_high = {vdd/2 + 0.1}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* Tighten the tolerances, because the gain is the slope of the DC transfer over 2 mV steps.
.option klu reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
save v(out)
dc vsrc $&sweep_low $&sweep_high 2m

* Normalise the gain to mid-sweep
let gain = deriv(v(out))
let last = length(gain) - 1
let middle = floor(last/2)
let ratio = gain/gain[middle]
let gain_mid = gain[middle]
echo "gain_mid = $&gain_mid"

* Walk out while within 1%
let low = middle
while low gt 0 and abs(ratio[low - 1] - 1) le 0.01
  let low = low - 1
end
let high = middle
while high lt last and abs(ratio[high + 1] - 1) le 0.01
  let high = high + 1
end
let out_low_v = v(out)[low]
let out_high_v = v(out)[high]


echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
let sweep_ends = (low eq 0) + (high eq last)
echo "sweep_ends = $&sweep_ends"
set wr_vecnames
set wr_singlescale
wrdata swing.txt v(out) gain
.endc
.end
