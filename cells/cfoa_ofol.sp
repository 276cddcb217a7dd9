* CFOA output follower

.subckt cfoa_ofol Z OUT VTN VBP VCP VQP PD HOLD HOLD_B VDD VSS

* native pair, 30 uA each
* Narrow for a low gm/ID, so that the slew rate I_tail/C_c stays high for the bandwidth gm/C_c.
xm1 fold_p Z tail VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 fold_m OUT tail VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmtail tail VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* folding sources, 45 uA each
xms1 fold_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xms2 fold_m VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* folded cascodes, 15 uA each
xmc1 GNO VCP fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=33 l=1 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmc2 mirror VCP fold_m VDD sky130_fd_pr__pfet_01v8_lvt w=33 l=1 ad=9.57 as=9.57 pd=66.58 ps=66.58

* mirror load
xmm1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmm2 GNO mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* class-AB output, 100 uA
xmp OUT GPO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xmn OUT GNO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* QFG coupling and bias
xcqfg GNO GPO sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrqfg VQP GPO VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Miller capacitor, 0.82 pF
* It is large against GNO, so that the output pole stays near g_m,out/C_L with 3 pF of load.
xcc OUT comp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* nulling device, 5 kOhm (tt)
* Native, in triode, gated one replica V_GS above GNO to follow g_m,out over IBIAS too.
xmnull comp VZG GNO VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58

* nulling gate replica, 10 uA
* xmzrep has the density of xmn, so rep equals GNO. xmzdio is wide to run near weak inversion.
xmzsrc VZG VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmzdio VZG VZG rep VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmzrep rep rep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power-down pull-down of GNO
xmoff GNO PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* QFG hold switch
xmholdn GPO HOLD VQP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdp GPO HOLD_B VQP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cfoa_ofol
