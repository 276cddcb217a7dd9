* Stand-in CFOA with a single pole

.param rf_length = 37.81
.param rs_length = 1.0
.param pole_hz = 20meg
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1

* gain of 4 about mid-supply
bz z VSS V = v(VDD, VSS)/2 + 4*(v(INP) - v(VDD, VSS)/2)

* RC pole, buffered from the load
rp z p 1k
cp p VSS {1/(6.283185307*1k*pole_hz)}
eout OUT VSS p VSS 1
.ends cfoa
