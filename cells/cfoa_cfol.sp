* CFOA current follower

.subckt cfoa_cfol GP GN X Z VCPO VCN VDD VSS

* class-AB pair, 55 uA
xmp drain_px GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.6 ad=31.32 as=31.32 pd=216.58 ps=216.58
xmn drain_nx GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.8 ad=12.528 as=12.528 pd=86.98 ps=86.98

* cascodes at X
xmpx X VCPO drain_px VDD sky130_fd_pr__pfet_01v8_lvt w=440 l=2 ad=127.6 as=127.6 pd=880.6 ps=880.6
xmnx X VCN drain_nx VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* 1:1 copies into Z
* Keep them exact twins of the pair. They are long for r_o at the top of the Z swing, and the
* P:N length ratio balances the supply currents at Z, so change both lengths together.
xmpc drain_p GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.6 ad=31.32 as=31.32 pd=216.58 ps=216.58
xmnc drain_n GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.8 ad=12.528 as=12.528 pd=86.98 ps=86.98

* cascodes at Z
* They are long for Z_0 near VDD - 0.35 V when hot. The twins keep drain_p equal to drain_px.
xmpcc Z VCPO drain_p VDD sky130_fd_pr__pfet_01v8_lvt w=440 l=2 ad=127.6 as=127.6 pd=880.6 ps=880.6
xmncc Z VCN drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* C_Z, about 0.7 pF
* It sets the bandwidth with R_F, and the 6 dB peaking with the xfol Miller capacitor.
xcz Z VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

.ends cfoa_cfol
