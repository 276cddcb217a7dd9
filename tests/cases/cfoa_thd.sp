* Stand-in CFOA with a known cubic compression

.param rf_length = 37.81
.param rs_length = 1.0
.param thd_gain = 5
.param thd_cubic = 0.3
.include res_high_po.sp

* OUT - mid = y - thd_cubic y^3, with y = thd_gain (INP - mid), and no dynamics
* (the cube is a product, since pow() of a negative base drops its sign)
.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1
by y VSS V = thd_gain*(v(INP) - v(VDD, VSS)/2)
bout OUT VSS V = v(VDD, VSS)/2 + v(y) - thd_cubic*v(y)*v(y)*v(y)
.ends cfoa
