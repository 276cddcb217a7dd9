* CFOA bias distribution

.subckt cfoa_bias IBIAS PD VTN VBP VCP VCPO VCN VQP HOLD HOLD_B VDD VSS

* IBIAS switch, open in power-down
* An NMOS lacks V_GS here at ss, 0 C. The PMOS is wide to keep IBIAS within the source's compliance.
xmpass VTN PD IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference diode, 10 uA
* Every mirror device is 1 um long, so that copies at unequal V_DS agree within a few percent.
xmref VTN VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS source gate
xmsink1 VBP VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascode gate, narrow diode
* V_SG sits about 0.2 V above a cascode's, which leaves V_SD for the sources below.
xmsink2 VCP VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcas VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* class-AB cascode gate
* Wider, to keep the Z cascodes saturated up to VDD - 0.35 V. The width trades THD against supply rejection at ff.
xmsink4 VCPO VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcaso VCPO VCPO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* NMOS cascode gate
* The long diode sets drain_n near 0.2 V, the V_DSAT of the copies plus 0.1 V.
xmsrc1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmncas VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38

* QFG bias at class-AB density
xmsink3 VQP VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqdiode VQP VQP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* power-down inverter
xminvn pd_b PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp pd_b PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines off in power-down
xmoffn VTN PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffbp VBP pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcp VCP pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcpo VCPO pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffqp VQP pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold delay after PD falls
* A 1:80 copy of the reference current discharges the ramp, so the delay follows the bias current.
xmrampup ramp pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrampdn ramp VTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrampcap VSS ramp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold drivers
xmholdbn HOLD_B ramp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdbp HOLD_B ramp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdn HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp HOLD HOLD_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cfoa_bias
