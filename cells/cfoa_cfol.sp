* CFOA current follower

.subckt cfoa_cfol GP GN Z VCP VCN VDD VSS

* 1:1 copies of the input follower's output pair
xmpc drain_p GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmnc drain_n GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascodes for Z_0 of several hundred kOhm
xmpcc Z VCP drain_p VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
xmncc Z VCN drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58

* transimpedance capacitor, 0.84 pF, sets the closed-loop bandwidth with R_F
xcz Z VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load estimate
cw1 drain_p VSS 5f
cw2 drain_n VSS 5f
cw3 Z VSS 20f

.ends cfoa_cfol
