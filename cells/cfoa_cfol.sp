* CFOA current follower

.subckt cfoa_cfol GP GN X Z VCPO VCN VDD VSS

* class-AB pair at X, about 65 uA quiescent
* GN drives the NMOS, which has a third of the PMOS gate area for the same gm
* the PMOS gate is quasi-floating, coupled to GN and biased in cfoa_xfol
xmp drain_px GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.6 ps=180.6
xmn drain_nx GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58

* cascodes biased as those of the copies, so that V(X) does not reach the V_DS of the pair that is copied
xmpx X VCPO drain_px VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.6 ps=480.6
xmnx X VCN drain_nx VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* 1:1 copies into Z, drawn with the pair as one array
xmpc drain_p GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.6 ps=180.6
xmnc drain_n GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58

* cascodes for Z_0 of several hundred kOhm
* the PMOS is twice as long as its X-side twin for Z_0 near VDD - 0.35 V when hot, at nearly its W/L so that drain_p tracks drain_px
xmpcc Z VCPO drain_p VDD sky130_fd_pr__pfet_01v8_lvt w=440 l=2 ad=127.6 as=127.6 pd=880.6 ps=880.6
xmncc Z VCN drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* transimpedance capacitor, about 0.66 pF, sets the closed-loop bandwidth with R_F
* the cascode drains add about 0.2 pF of junction and overlap capacitance at Z, which does not follow the MIM corner
xcz Z VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends cfoa_cfol
