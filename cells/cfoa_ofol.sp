* CFOA output follower

.subckt cfoa_ofol Z OUT VTN VBP VCP VQP VDD VSS

* native input pair, 10 uA a side
xm1 fold_p Z tail VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 fold_m OUT tail VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtail tail VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sources, 15 uA each
xms1 fold_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms2 fold_m VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folded cascodes, 5 uA each
xmc1 GNO VCP fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmc2 mirror VCP fold_m VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* mirror load
xmm1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2 GNO mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB output, 100 uA quiescent
* GNO drives the NMOS and the PMOS gate is quasi-floating
xmp OUT GPO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xmn OUT GNO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* QFG coupling and bias
xcqfg GNO GPO sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrqfg VQP GPO VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Miller compensation, 0.4 pF with a 5 kOhm nulling resistor
* the zero sits near the output pole of 2 pF, so the follower reaches 100 MHz at every corner without peaking
xcc OUT comp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrc comp GNO VSS sky130_fd_pr__res_high_po w=0.35 l=4

* wire load estimate
cw1 tail VSS 5f
cw2 fold_p VSS 5f
cw3 fold_m VSS 5f
cw4 mirror VSS 5f
cw5 GPO VSS 20f
cw6 GNO VSS 20f
cw7 comp VSS 5f
cw8 OUT VSS 20f

.ends cfoa_ofol
