* Stand-in poly resistor

.subckt sky130_fd_pr__res_high_po a b sub w=1.41 l=1
* head and body as in benches/feedback.inc, with w_eff = w - 0.001 um as the kit has above w = 0.69 um
r1 a b {345.8312/(w - 0.001 + 0.1558) + 325*(l + 0.247)/(w - 0.001)}
.ends sky130_fd_pr__res_high_po
