* Stand-in CFOA with a gain of 4 behind a 150 kHz pole

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1
bz z VSS V = v(VDD, VSS)/2 + 4*(v(INP) - v(VDD, VSS)/2)
rp z p 1k
cp p VSS {1/(6.283185307*1k*150k)}
eout OUT VSS p VSS 1
.ends cfoa
