* THD reference: cubic polynomial on a 1 MHz sine
* out = 0.6 + x + 0.1 x^2 + 0.316 x^3 with x = 0.2 sin(2 pi 1e6 t)
Vin in 0 SIN(0 0.2 1e6)
Bout out 0 V = 0.6 + v(in) + 0.1*v(in)*v(in) + 0.316*v(in)*v(in)*v(in)
.control
set wr_vecnames
tran 4n 2u
wrdata thd_poly.txt v(out)
.endc
.end
