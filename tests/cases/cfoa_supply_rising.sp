* Stand-in CFOA with supply gain rising over frequency

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1

* VDD through a 1 MHz high-pass, times 0.1
csupply VDD hp {1/(6.283185307*1meg*10k)}
rsupply hp VSS 10k
bout OUT VSS V = v(INP) + 0.1*v(hp)
.ends cfoa
