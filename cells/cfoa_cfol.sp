* CFOA current follower

.subckt cfoa_cfol GP GN X Z VCPO VCN VDD VSS

* class-AB pair at X, about 55 uA quiescent
* GN drives the NMOS and the PMOS gate is quasi-floating, coupled to GN and biased in cfoa_xfol
* lengths set by the copies below, which must be exact twins of this pair
xmp drain_px GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.6 ad=31.32 as=31.32 pd=216.58 ps=216.58
xmn drain_nx GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.8 ad=12.528 as=12.528 pd=86.98 ps=86.98

* cascodes at X, twins of those at Z
xmpx X VCPO drain_px VDD sky130_fd_pr__pfet_01v8_lvt w=440 l=2 ad=127.6 as=127.6 pd=880.6 ps=880.6
xmnx X VCN drain_nx VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* 1:1 copies into Z, one array with the pair
* longer than minimum for r_o at the top of the Z swing, where the cascode above runs short of V_SD
* the P:N length ratio balances the two halves' supply currents at Z, so change both together
xmpc drain_p GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.6 ad=31.32 as=31.32 pd=216.58 ps=216.58
xmnc drain_n GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=43.2 l=0.8 ad=12.528 as=12.528 pd=86.98 ps=86.98

* cascodes at Z for Z_0 near VDD - 0.35 V when hot
* the X side carries the same devices, so that drain_p equals drain_px at every corner
xmpcc Z VCPO drain_p VDD sky130_fd_pr__pfet_01v8_lvt w=440 l=2 ad=127.6 as=127.6 pd=880.6 ps=880.6
xmncc Z VCN drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.7 ad=13.05 as=13.05 pd=90.58 ps=90.58

* transimpedance capacitor, about 0.7 pF
* sets the closed-loop bandwidth with R_F, and with the xfol Miller capacitor the 6 dB peaking
* 18.6 um, with the output follower's 2.6 um nulling device and the 22.75 um xfol Miller
* capacitor, keeps 4.5% of bandwidth above the limit on the extracted core (ss_hot) and the 6 dB
* peaking at 0.74 dB (ss_hot_lowrc)
xcz Z VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

.ends cfoa_cfol
