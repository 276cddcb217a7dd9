* CFOA input follower

.subckt cfoa_xfol INP X GP GN VTN VBP VCP VQP PD HOLD HOLD_B VDD VSS

* native pair, 25 uA each
* Native devices keep the tail saturated at INP = 0.35 V. Their L stops at 0.9 um, so W sets the matching.
xm1 fold_p INP tail VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 fold_m X tail VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmtail tail VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources, 40 uA each
xms1 fold_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xms2 fold_m VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* folded cascodes, 15 uA each
* They share VCP and the density of the output cascodes, so the fold nodes sit near VDD - 0.25 V.
xmc1 GN VCP fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
xmc2 mirror VCP fold_m VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* mirror load
* The output is on the INP side, so that the loop through the NMOS output is negative.
xmm1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm2 GN mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* QFG coupling and bias
* R (C (1 + gm_p/gm_n) + C_gate) is about 1.7 us with the cfoa_cfol gates on GP.
xcqfg GN GP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrqfg VQP GP VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Miller capacitor, about 1 pF
* Sized for the class-AB gates on GN. A larger one peaks the 6 dB response through the copies.
xcc X comp sky130_fd_pr__cap_mim_m3_1 w=22.75 l=22.75

* nulling device, 1.9 kOhm (tt)
* Native, in triode, gate on VDD, to follow the class-AB gm over process and temperature but not R.
xmnull comp VDD GN VSS sky130_fd_pr__nfet_03v3_nvt w=4.5 l=0.9 ad=1.305 as=1.305 pd=9.58 ps=9.58

* power-down pull-down of GN
xmoff GN PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QFG hold switch
* A transmission gate, because GP sits at VQP, 0.47 V at ss, 0 C and 0.89 V at ff, 1.26 V, 70 C.
xmholdn GP HOLD VQP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdp GP HOLD_B VQP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cfoa_xfol
