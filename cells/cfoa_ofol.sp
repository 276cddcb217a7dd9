* CFOA output follower

.subckt cfoa_ofol Z OUT VTN VBP VCP VQP PD HOLD HOLD_B VDD VSS

* native input pair, 20 uA a side
* narrow for a low gm/ID, so the slew rate I_tail/C_c is high for the bandwidth gm/C_c
xm1 fold_p Z tail VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 fold_m OUT tail VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtail tail VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding sources, 30 uA each
xms1 fold_p VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xms2 fold_m VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* folded cascodes, 10 uA each
xmc1 GNO VCP fold_p VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmc2 mirror VCP fold_m VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* mirror load
xmm1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2 GNO mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* class-AB output, 100 uA quiescent
* GNO drives the NMOS and the PMOS gate is quasi-floating
xmp OUT GPO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xmn OUT GNO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* QFG coupling and bias
xcqfg GNO GPO sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrqfg VQP GPO VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Miller capacitor, about 0.53 pF
* 0.47 pF left the follower 0.1 dB of peaking at ss_hot_lowrc and 0.5 dB there at 0 C, and the
* larger capacitor costs about 1.5 V/us of slew rate
xcc OUT comp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* nulling device, native in triode with its gate on VDD
* A poly resistor rose to about 4.6 kOhm at ff_cold_highrc, where the output stage's gm is highest,
* and the zero fell below the output pole. This device conducts mu C_ox (W/L) (VDD - V(GNO) - V_T),
* which rises at ff, cold and high VDD as that gm does and ignores R and C, so the zero stays at or
* above the output pole. At 3.2 um it acted as 2.7 kOhm at tt, 3.7 kOhm at ss_hot and 2 kOhm at
* ff_cold_highrc; 2.6 um gives the zero more lead in the CFOA loop, which lowers the 6 dB
* closed-loop peaking at ss_hot_lowrc from 0.98 to 0.65 dB (extracted leaves) for 0.6 MHz of
* bandwidth at ss_hot, while the follower's own peaking stays below 0.001 dB.
xmnull comp VDD GNO VSS sky130_fd_pr__nfet_03v3_nvt w=2.6 l=0.9 ad=0.754 as=0.754 pd=5.78 ps=5.78

* power-down pull-down of the driven output gate
xmoff GNO PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold switch across the QFG resistor, as in the input follower
xmholdn GPO HOLD VQP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdp GPO HOLD_B VQP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cfoa_ofol
