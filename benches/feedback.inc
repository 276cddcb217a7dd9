* CFOA gain network

* R_G for the set gain
* l is solved from the kit's head 345.83/(w_eff + 0.1558) and body 325 (l + 0.247)/w_eff, w_eff = 1.409 um.
.param gain_lin = {pwr(10, gain_set/20)}
.param r_head = {345.8312/(1.409 + 0.1558)}
.param r_feedback = {r_head + 325*(rf_length + 0.247)/1.409}
.param l_gain = {(r_feedback/(gain_lin - 1) - r_head)*1.409/325 - 0.247}

vref VREF 0 {vdd/2}
xrg INM VREF 0 sky130_fd_pr__res_high_po w=1.41 l={l_gain}

* load, 2 pF by default
.param cload_pf = 2
cload OUT 0 {cload_pf*1e-12}
