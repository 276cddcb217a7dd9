* Startup reference: two RC-settled gates behind a supply ramp
.subckt qfg sup r=1meg
Bbias bias 0 V = 0.5*v(sup)
R1 bias gate {r}
C1 gate 0 1p
.ends
Vdd sup 0 PWL(0 0 1u 1.2)
X1 sup qfg r=1.5meg
X2 sup qfg r=3meg
.control
set wr_vecnames
set wr_singlescale
tran 0.1u 25u
wrdata startup_rc.txt v(x1.gate) v(x1.bias) v(x2.gate) v(x2.bias)
.endc
.end
