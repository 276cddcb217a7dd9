* Stand-in CFOA with a known offset and inverting-input bias current

.param rf_length = 37.81
.param rs_length = 1.0
.param offset_v = 1.5m
.param bias_a = -0.8u
.include res_high_po.sp

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k

* input follower with its offset, then R_S
bx X VSS V = v(INP) + offset_v
vsense X xs 0
xrs xs INM VSS sky130_fd_pr__res_high_po w=1.41 l={rs_length}

* bias current out of INM
iinm VSS INM {bias_a}

* current out of X integrated on Z, so none flows once settled
bz VSS z I = i(vsense)
cz z VSS 1p
eout OUT VSS z VSS 1
xrf OUT INM VSS sky130_fd_pr__res_high_po w=1.41 l={rf_length}
.ends cfoa
