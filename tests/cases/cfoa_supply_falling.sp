* Stand-in CFOA with supply gain falling over frequency

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1

* VDD through a 200 kHz low-pass, times 0.02
rsupply VDD lp 10k
csupply lp VSS {1/(6.283185307*200k*10k)}
bout OUT VSS V = v(INP) + 0.02*v(lp)
.ends cfoa
