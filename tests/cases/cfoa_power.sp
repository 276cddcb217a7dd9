* Stand-in CFOA with a known supply current

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1
bout OUT VSS V = v(VDD, VSS)/2 + 5*(v(INP) - v(VDD, VSS)/2)

* 490 uA settled, with a start-up tail and a 1 MHz ripple that averages out
bsupply VDD VSS I = 490u + 200u*exp(-time/500n) + 100u*sin(6.283185307*1meg*time)
.ends cfoa
