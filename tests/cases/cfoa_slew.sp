* Stand-in CFOA with a slew-limited output

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k
einm INM VSS INP VSS 1

* target at a gain of 5 about mid-supply
bt t VSS V = v(VDD, VSS)/2 + 5*(v(INP) - v(VDD, VSS)/2)

* 1 mS into 2 pF, clamped at +100 uA and -160 uA (50 V/us up, 80 V/us down)
bs VSS s I = min(100u, max(-160u, 1m*(v(t) - v(s))))
cs s VSS 2p
eout OUT VSS s VSS 1
.ends cfoa
