* Stand-in CFOA whose inverting input lags the input by a 50 us time constant

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
eout OUT VSS INP VSS 1

* INM follows INP through a 50 kOhm, 1 nF low-pass
elag lag VSS INP VSS 1
rlag lag INM 50k
clag INM VSS 1n
.ends cfoa
