* Stand-in CFOA with a known tracking error

.param rf_length = 37.81
.param rs_length = 1.0
.param narrow_mv = 0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
eout OUT VSS INP VSS 1

* INM - INP: 1 mV at 0.35 V, rising 8 mV/V, with a -9 mV dip at 0.6 V, and a narrow dip of
* narrow_mv (none by default) at 0.6047 V, between the points of a 10 mV sweep
binm INM VSS V = v(INP) + 1m + 8m*(v(INP) - 0.35) - 9m*exp(-pow((v(INP) - 0.6)/0.05, 2))
+ - narrow_mv*1m*exp(-pow((v(INP) - 0.6047)/2m, 2))
.ends cfoa
