* Stand-in CFOA with a known power-down current and known settling

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

* Stand-in PMOS of the bias source: a plain 1 kOhm from drain to source
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1k
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt output_follower VQP
* 100 mV below VQP, settling with 0.4 us once PD has fallen
bgpo GPO 0 V = v(VQP) - (time > 6.005u ? 0.1*exp(-(time - 6.005u)/0.4u) : 0.1)
.ends output_follower

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rpd PD VSS 1meg
einm INM VSS INP VSS 1
bvqp VQP VSS V = 0.66
xofol VQP output_follower

* 200 mV above VQP, settling with 0.5 us once PD has fallen
bgp GP VSS V = 0.66 + (time > 6.005u ? 0.2*exp(-(time - 6.005u)/0.5u) : 0.2)

* hold switches open 2 us after the release
bhold HOLD VSS V = time > 8.005u ? 0 : v(VDD, VSS)

* OUT rests at mid-supply and is kicked by 30 mV at the release, settling with 0.3 us
bout OUT VSS V = v(VDD, VSS)/2 + (time > 6.005u ? 0.03*exp(-(time - 6.005u)/0.3u) : 0)

* 0.3 uA into VDD and 0.05 uA into IBIAS with PD high, 400 uA and 10 uA with PD low
bsupply VDD VSS I = v(PD, VSS) > v(VDD, VSS)/2 ? 0.3u : 400u
bbias IBIAS VSS I = v(PD, VSS) > v(VDD, VSS)/2 ? 0.05u : 10u
.ends cfoa
