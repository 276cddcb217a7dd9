* Stand-in of a Magic extraction with wire resistance, for layout/net_caps.py
* fold_p: 10 f + 2 f + 3 f = 15 fF (its own piece-to-piece 50 fF is not counted)
* fold_m: 10 f + 4 f = 14 fF; out: 2 f; vss: 3 f + 4 f + 0.02 p = 27 fF; bias: 20 fF
.subckt stand fold_p fold_m out vss
Rw0 fold_p__a_1 fold_p__a_2 12.5
Cw0 fold_p__a_1 fold_m 10f
Cw1 fold_p__a_2 OUT__label4xn1 2e-15
Cw2 fold_p__a_1 fold_p__a_2 50f
Cw3 fold_p__a_2 VSS__label5xt1 3f
Cw4 fold_m VSS__label5xt2 4f
C5 vss__label5xt3 bias 0.02p
.ends stand
