* CFOA input follower

.subckt cfoa_xfol INP INM GP GN VTN VBP VCP VCN VQP VDD VSS

* native input pair, 50 uA a side
* native devices keep the tail in saturation at INP = 0.35 V, and W sets the matching since L stops at 0.9 um
xm1 fold_p INP tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 fold_m INM tail VSS sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmtail tail VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sources, 65 uA each
xms1 fold_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52 l=1 ad=15.08 as=15.08 pd=104.6 ps=104.6
xms2 fold_m VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52 l=1 ad=15.08 as=15.08 pd=104.6 ps=104.6

* folded cascodes, 15 uA each
* same current density as the output cascodes, which share VCP, so the fold nodes sit near VDD - 0.25 V
* their gm must dwarf the pair's and sources' gds, or the fold nodes swallow the signal current
xmc1 GN VCP fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
xmc2 mirror VCP fold_m VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* mirror load, output on the INP side so that the loop through the NMOS output is negative
xmm1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm2 GN mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* class-AB output at INM, 60 uA quiescent, cascoded like the copies
* GN drives the NMOS, which has a third of the PMOS gate area for the same gm
* the PMOS gate is quasi-floating, coupled to GN by cqfg and held at VQP by rqfg
xmp drain_p GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmn drain_n GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascodes equal to those of the copies, so that V(INM) does not reach the V_DS of the pair that is copied
xmpc INM VCP drain_p VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
xmnc INM VCN drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58

* QFG coupling and bias
* R (C (1 + gm_p/gm_n) + C_gate) is about 1.6 us with the copies in cfoa_cfol on GP
xcqfg GN GP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrqfg VQP GP VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Miller compensation of the follower's own loop, with nulling resistor (about 1.5 kOhm)
* without it the INM pole, set by the gain network, sits near the loop's crossover and V(INM) peaks by 20 dB at light load
* 1.2 pF because the loop's second pole, gm_out over the INM and GN capacitance, sets its stable bandwidth
xcc INM comp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrc comp GN VSS sky130_fd_pr__res_high_po w=0.69 l=2

* wire load estimate
cw1 tail VSS 5f
cw2 fold_p VSS 5f
cw3 fold_m VSS 5f
cw4 mirror VSS 5f
cw5 GP VSS 20f
cw6 GN VSS 20f
cw7 INM VSS 20f
cw8 drain_p VSS 5f
cw9 drain_n VSS 5f
cw10 comp VSS 5f

.ends cfoa_xfol
