Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and the fix
that was taken. Unless a scratch deck is named, figures are from the schematic, simulated with
``signoff sim signoff/cfoa.toml BENCH --corner CORNER``. Scratch decks were not kept.

Bias and operating point
------------------------

**Copies in triode, gain 12.9 dB.** The first PMOS cascode-bias diode (W = 1 um, L = 2 um)
put VCP at 0.07 V, so the copy cascodes in ``cfoa_cfol`` had 5 mV across them and Z_0 fell
to about 65 kOhm (tt, scratch operating point). The diode was widened, and VCP now sits near
0.3 V at tt.

**Output offset of -190 mV.** With only the copies cascoded, the PMOS at INM saw
V_SD = 0.6 V and its copy 0.25 V. With L = 0.35 um the INM device carried 40% more current
than its copy, and the loop moved OUT to balance the difference (tt, scratch operating point).
The INM pair now has cascodes equal to those of the copies, biased from the same nodes, so
both pairs see the same V_DS. This also removes the gain error that grew with R_F/R_G
(``gain_error`` row, -0.12 to -0.22 dB at tt over 6 to 20 dB).

**Z_0 of 60 to 130 kOhm.** ``pfet_01v8_lvt`` at L = 0.35 um has gds/ID near 1.3 /V (gm/ID
tables in ``sizing/tables``), and the copy sat at the edge of saturation. The copies now use
L = 0.5 um with L = 1 um cascodes, and Z_0 reads 430 kOhm at mid-supply at tt (``z0``
bench).

**Fold nodes swallowing the signal.** The first folded cascodes carried 6 uA and had
gm = 44 uS against 67 uS of gds from the native pair (L = 0.6 um) and the source, so 60% of
the signal current stayed at the fold node. The cascodes now carry 15 uA at the current
density of the copy cascodes, which share their gate bias, and the native pair uses
L = 0.9 um.

Input follower loop
-------------------

**V(INM) peaking by 15 to 21 dB at 6 dB gain.** Without compensation the INM pole is set by
R_F || R_G and the INM capacitance, and at light load it falls near the loop's crossover
(tt, ``closed_loop``). A Miller capacitor from INM to GN with a 1.5 kOhm nulling resistor
was added.

**Large first-stage capacitance.** Driving the PMOS of the class-AB pair put its gate, its
copy and the QFG path (about 0.7 pF) on the first-stage output. The NMOS is now the driven
device and the PMOS is quasi-floating, which cut the direct gate load by three.

**Cascode compensation unstable.** The Miller capacitor moved to the fold node on the GN side
gave 8 to 55 dB of peaking over loads of 1.3 to 12 kOhm at every corner (scratch deck of the
input follower with its copies). It was not taken.

**Buffered Miller unstable.** A native source follower (40 uA) driving the Miller capacitor,
so that its current would not be copied, gave 7 to 28 dB of peaking at light load (same
scratch deck). It was not taken.

**Miller current copied into Z.** The Miller current leaves INM through the class-AB pair, so
the copies pass it to Z. With 1.4 pF the response had a feed-forward floor of about
C_c / C_Z, the 6 dB bandwidth reached 77 to 90 MHz and its peaking 2.4 to 2.9 dB at
ss_hot_lowrc. The input pair current was halved (25 uA a side), which halves the C_c that
the loop needs, and the class-AB current was raised to about 65 uA for a higher second pole.
C_c is now 0.8 pF and the 6 dB peaking is below 0.1 dB at every corner.

**V(INM) peaking at 20 dB.** The output impedance of the follower is inductive, about 2.1 uH at tt
(``zx`` bench), and the loop current grows as G C_Z s V_in, so V(INM) rises by about
G L C_Z w^2 below the closed-loop bandwidth. With the follower output driving INM directly the
row was missed at ss_hot_lowrc (1.63 dB) and ff_cold (1.20 dB), both at 20 dB. C_c from 0.6 to
1.6 pF with 1 to 4 kOhm in series, a 100 uA input pair, cascode compensation and buffered Miller
compensation did not close it. The fix is a kit resistor R_S between the
follower's sensed output X and the INM pin, outside its loop, so that Z_X gains the real part
L/(R_F C_Z) that damps the rise. With R_S the 20 dB figure at ss_hot_lowrc is below 0.001 dB.

**6 dB peaking after R_F was lowered.** R_F fell from 12 to 9 kOhm to hold W = R_F + G R_S near 12
kOhm at 14 dB, and the 6 dB crossover rose to 86 MHz at ss_hot_lowrc. There the follower, nearly
unloaded inside the closed loop at 6 dB, peaked, and V(INM) rose by 0.88 dB and OUT by 0.93 dB
with the 1.5 kOhm nulling resistor (``closed_loop``, R_S = 0.6 kOhm). Attempts:

- A longer nulling resistor (l = 4 to 12 um at w = 0.69 um) flattened ss_hot_lowrc but peaked
  the follower by 2.6 to 14 dB near 250 MHz at ff_cold_highrc and ss_cold, where R is high and
  1/(R_c C_GN) falls into its loop. C_GN is large because GN also drives the QFG capacitor.
- A triode NMOS in place of the nulling resistor (gate at VDD, so that its conductance tracks
  process) was nearly off at ss_cold, 1.14 V, because its source sits at V(GN), near 0.5 V, with
  body effect. V(INM) peaked by 24 dB at 20 dB there.
- A larger C_c (0.9 to 1.06 pF) flattened V(INM) but fed more Miller current into Z and raised
  the 6 dB closed-loop peaking to 1.2 to 1.5 dB.

The nulling resistor became l = 3.5 um (about 2.2 kOhm) with C_c = 0.72 pF, and R_S is
0.5 kOhm. Peaking was then at most 0.59 dB (closed loop) and 0.50 dB (V(INM)), both at 6 dB,
ss_hot_lowrc, and the 14 dB bandwidth at least 17.4 MHz (ff_cold_highrc).

**Input follower alone peaking 5.9 dB at light load.** With the 3.5 um poly nulling resistor the
follower and its copies, loaded by 12.2 kOhm at INM, peaked by 5.9 dB at ff_cold_highrc and 3.9 dB
at ss_cold (``xfol_loop``). The rows held, because in place INM also sees the gain network and
OUT, but below 6 dB gain the closed loop peaked up to 3.8 dB. The poly's high corner again put
1/(R_c C_GN) into the loop. The nulling resistor is now a native device in triode with its gate on
VDD (w = 6 um, l = 0.9 um), as in the output follower. It reads 1.4 kOhm at tt, 1.9 kOhm at ss_hot
and 1.0 kOhm at ff_cold_highrc (operating point, scratch deck), so it is larger where the follower
is slow and smaller where it is fast, whatever the R corner. The follower alone is now flat (below
0.001 dB) at every load and corner, and V(INM) in place peaks by at most 0.33 dB. A device 3 um
wide was too resistive (10 dB at ss_cold), and 8 um gave more peaking at ss_hot_lowrc (0.40 dB).

Output follower
---------------

**Peaking of 0.8 dB at ss_hot_lowrc.** With a 2 kOhm nulling resistor the output follower
alone peaked at low R and C (scratch deck of the output follower into 2 pF and 12.2 kOhm).
A 4 kOhm resistor places the zero near the output pole, and the follower reaches 126 to
177 MHz at every corner with at most 0.33 dB of peaking (``ofol_loop`` bench).

**Slew rate of 15 to 19 V/us.** The output follower was slew-limited, with 15 uA of folded
current into 0.4 pF and a wide native pair whose high gm/ID forced a large C_c for its bandwidth.
Its current was doubled and the pair narrowed (W = 8 um), and C_c is 0.47 pF. The slew rate
is now 27 V/us at ss_cold and ss_hot.

**Peaking of 1.4 to 1.6 dB at ff_cold_highrc.** The poly nulling resistor rose to about
4.6 kOhm at ff with high R and C at 0 C, where the output stage's g_m is highest, so the zero
fell below the output pole. A fixed ideal resistor of 3.5 to 3.9 kOhm met every corner (scratch
sweep of ``ofol_loop`` and ``closed_loop``), but the poly's spread is wider than that window.
The nulling resistor is now a native device (w = 3.2 um, l = 0.9 um) in triode with its gate
on VDD. Its conductance rises at ff, at 0 C and at 1.26 V, as the output stage's g_m does, and
it does not move with R and C. The Miller capacitor grew from 0.47 to 0.53 pF, which removes
the follower's own peaking at ss_hot_lowrc for about 1.5 V/us of slew rate. V(OUT)/V(Z) now
peaks by less than 0.001 dB at every corner and gain. Other attempts were these:

- Poly lengths of 2 and 4 um. The first left 0.64 dB in ``ofol_loop`` at ss_hot_lowrc, the
  second peaked 2.0 dB at tt and 6.0 dB at ff_cold_highrc.
- A native device at l = 0.5 um, w = 2 um had too little resistance (6 dB peaking 2.6 dB at
  ss_hot_lowrc). At l = 0.9 um with w of 1 um or less it peaked 8 to 20 dB.
- The final device with the old 0.47 pF left 0.90 dB of 6 dB peaking at ss_hot_lowrc with 1.26 V.
- A replica-biased gate (a native diode stacked on a copy of the output NMOS) stacked two
  gate-source voltages, and its PMOS source ran short of V_SD at every corner.
- A narrower input pair (w = 6 um) in place of the larger capacitor gave 0.60 dB of 6 dB peaking
  at ss_hot_lowrc and 25.2 V/us.

**THD does not come from the output follower.** With an ideal unity-gain follower in place of
this block (scratch deck), THD read -48.05 dBc at ss_hot and -44.02 dBc at ff, 1.14 V, 70 C,
the same as with transistors at the time.

Linearity
---------

**THD of -41 dBc at tt.** Z_0 fell to 82 kOhm at Z = 0.8 V because the PMOS cascodes of the
copies left saturation, and its variation over the swing appears at OUT as
R_F times the change of 1/Z_0 (``z0`` bench, ``thd`` with V(Z) written out). Raising the
cascode bias fixed it at tt but starved the folding sources, which share VCP, and the slew
rate fell below 20 V/us. The class-AB pair and its copies now have their own cascode bias,
VCPO. THD was then -53.9 dBc at tt and -48.1 dBc at ss_hot. The other attempts were VCP diode
widths from 1.2 to 3.2 um, cascodes of L = 0.5 and 0.7 um (lower Z_0, worse) and a wider
class-AB PMOS (gain error near -0.45 dB).

**THD of -44 dBc at ff, 1.14 V, 70 C.** The same Z_0 collapse is worst fast and hot at the low
supply. Z_0 at Z = 0.8 V was 64 kOhm there and 98 kOhm at ss_hot, against 390 kOhm at
mid-supply (``z0``). Attempts:

- A wider VCPO diode (6 to 10 um) gave -50.2 to -52.1 dBc at ss_hot and -46.6 to -49.5 dBc at
  the crossing, but starved the copies of V_SD and raised the 6 dB peaking at ss_hot_lowrc
  to 1.02 dB.
- A lower class-AB quiescent current (a QFG bias diode 1.5 times wider) gave -55.7 and
  -52.4 dBc, because the copies' r_o rises, but the slower follower output peaked the 6 dB
  response by 2.7 dB at ss_hot_lowrc.
- A class-AB pair 1.5 times wider at the same current (lower V_DSAT only) gained 0.4 dB.

The Z-side PMOS cascode is now twice as long (w = 440 um, l = 2 um), with about the W/L of its
X-side twin so that drain_p still tracks drain_px. THD is -54.2 dBc at ss_hot and -51.5 dBc at
the crossing. The cascode adds about 0.2 pF at Z, which does not follow the MIM corner, so C_Z
went from 19 to 17.5 um square to hold the bandwidth, and the spread of bandwidth between the
high and low R, C corners narrowed.

**Folding sources near triode.** With VCP at 0.39 V the folding sources kept only 15 to
23 mV above V_DSAT at tt (``tracking`` margins). VCP was lowered to 0.3 V, which gives them
70 to 90 mV and raises the slew rate by 4 V/us, while the input pair keeps 146 mV at the top
of the range.

Twin copies
-----------

**Bias current and supply rejection lost to a non-twin cascode.** The Z-side PMOS cascode was
440/2 um against 240/1 um at X, so drain_p sat 13.8 mV above drain_px, the 0.5 um copies
carried 2.1 uA more than the pair at X (``ib_ua`` 2.15 uA at tt, 2.73 uA at ff_cold_highrc, 20 dB),
and the gain from VDD to OUT was -11.8 dB at 1 MHz (tt) and -8.3 dB at ff_cold_highrc. The copy
error is the inverting input's bias current, and the follower loop corrects every error
current at X only because the copies carry it into Z as well. Figures in this section are from
the schematic, ``signoff sim signoff/cfoa.toml BENCH --corner CORNERS --schematic``, with the
``supply`` bench (VDD to OUT, INP and VREF at AC ground) and THD at the crossing ff, 1.14 V,
70 C (``--at vdd=1.14 --at temp=70`` at ff_cold_highrc). Attempts:

- The X-side cascode made the twin of Z's (440/2 um), pair and copies at l = 0.5 um. The bias
  current fell to 0.001 uA and supply rejection to -41.2 dB (ff_cold_highrc) to -50.7 dB,
  but THD at the crossing was -46.4 dBc (-50.8 dBc at ss_hot). With the offset gone, the
  output swing is centred at mid-supply, and Z_0 at Z = 0.8 V fell to 83 kOhm there
  (``z0``), with the copy at V_SD = 0.161 V against V_DSAT = 0.166 V.
- The same with pair and copies at l = 1 um and W doubled. THD was -57.1 dBc (ss_hot) and
  -54.3 dBc at the crossing, and Z_0 at 0.8 V rose to 294 kOhm, but the gain from VDD was
  -33.2 to -35.5 dB at every corner and the input follower, now driving four times the gate
  area on GN, peaked V(INM) by 8.1 dB at 6 dB, ss_hot_lowrc.
- A wider VCPO diode (5 and 6 um against 4.2 um) on the first attempt raised drain_p and the
  Z cascode's headroom and gave -49.7 dBc at the crossing with 6 um, but supply rejection fell to
  -40.2 dB at ff_cold_highrc and V(INM) peaked 1.02 dB. A narrower diode (3 and 3.6 um) made
  THD worse (-42.7 and -44.8 dBc at the crossing).
- A 0.5 pF MIM from GP to VDD (GP follows the supply above the QFG corner) made supply
  rejection worse, -28.6 to -33.5 dB, and a decoupling MIM from VCPO to VDD changed nothing.

Splitting the supply input by block showed that the gain from VDD is a residue of large
terms. The PMOS pair's V_SG ripple above the QFG corner makes GN move about 0.3 V per volt of
ripple, and the input follower's finite gain at 1 MHz leaves part of that at X. Longer PMOS
copies make the residue worse and longer NMOS copies turn its sign, so the two lengths are set
together. A sweep of both lengths with VCPO at 5 um gave the best compromise at P l = 0.6 um,
N l = 0.8 um (W scaled to keep W/L), with supply rejection at most -43.5 dB and THD of -54.8 and
-51.1 dBc. The larger gates on GN then peaked V(INM) by 4.0 dB at 6 dB, ss_hot_lowrc.

**Input follower recompensated for the larger gates.** Attempts, with the 6 dB closed-loop
peaking and V(INM) peaking at ss_hot_lowrc:

- More Miller capacitance (22 and 25 um square against 19 um) flattened V(INM) but raised the
  closed-loop peaking to 2.9 to 4.3 dB, because the Miller current is copied into Z.
- A narrower nulling device (3 and 4 um against 6 um) lowered the closed-loop peaking to 2.0
  and 2.8 dB, with V(INM) still at 4.1 to 4.8 dB.
- More class-AB current (QFG bias diode 8 and 7 um against 10 um) flattened both (0.50 and
  0.39 dB closed loop), but THD at the crossing fell to -48.4 and -46.8 dBc.

The circuit now has the QFG bias diode at 9 um (about 55 uA in the pair), VCPO at 5.5 um, a
22 um square Miller capacitor with a 4.5 um nulling device, and C_Z at 18.5 um square. On the
schematic the closed-loop peaking is 0.73 dB and V(INM) 0.45 dB (6 dB, ss_hot_lowrc), the
14 dB bandwidth at least 17.4 MHz (ss_hot), supply rejection at most -43.6 dB
(ff_cold_highrc), the bias current under 0.003 uA, THD -54.1 dBc at ss_hot and -50.7 dBc at
the crossing.

Measurement
-----------

**No time constant at ff_cold.** The start-up script began its fit at the largest error,
which at ff_cold falls inside the supply ramp, before the error changes sign. The fit now
starts after the ramp (``--fit-after 1.5e-6``).

Layout
------

**Fold nodes at 0.5 V in the extracted core.** The first drawing split every device into
fingers of at most 8 um, so the reference diode became four 1 um fingers and the PMOS bias
diode four 2 um fingers. The kit's models are binned by finger width, and at these widths the
NMOS carries about 20% less current per micrometre than a 20 um device while the PMOS carries
36% more. The follower tails ran hot and their folding sources cold. V(fold_p) in
``cfoa_xfol`` fell from 0.92 V to 0.55 V and the closed-loop gain to -48 dB (tt, extracted
core, scratch configuration). ``layout/cfoa_layout.py`` now keeps fingers at least 6 um wide,
or draws one finger where W is smaller, so that every device stays in the width bin of its
schematic device.

**A fifth of the bandwidth lost to drain junctions.** A finger orientation that put the drains
of the copy cascodes at the ends of their diffusion islands left each Z strip unshared, which
doubles its junction. The 14 dB bandwidth fell from 22.8 MHz to 18.5 MHz (tt, extracted core).
The script now keeps drains on shared strips wherever the number of diffusion breaks allows.

**Cascode arrays split after the Z-side cascode grew.** Once the Z-side PMOS cascode became
l = 2 um, it could no longer share one row of fingers with its X-side twin (l = 1 um). Drawing
both at l = 2 um was tried in the schematic and raised V(INM) peaking to 2.9 dB at
ff_cold_highrc, from the larger drain at X. The two cascodes are now separate arrays, while the
class-AB pair and its copies, whose match sets the inverting-input current, stay in one array
with dummies at both ends.

**Closed-loop peaking of 0.79 dB after extraction.** With C_Z at 17.5 um square the extracted
core peaked by 0.79 dB at 6 dB, ss_hot_lowrc, against 0.50 dB on the schematic, because the
wiring adds capacitance at X, GN and the fold nodes (``signoff run signoff/cfoa_core.toml``).
C_Z is now 18 um square. The extracted core then peaks by 0.55 dB there, and the 14 dB bandwidth
is 17.5 MHz at ss_hot (18.5 MHz before). At 18.5 um the bandwidth fell to 16.5 MHz.

**Closed-loop peaking of 1.01 dB with the core redrawn and wire resistance.** With the core
redrawn as a near-square block on stacked arrays and extracted with wire resistance, the core
peaked by 1.009 dB at 6 dB, ss_hot_lowrc, against 0.73 dB on the schematic, with C_Z at 18.5 um
square (``signoff run signoff/cfoa_core.toml``). Z and X each carry about 156 fF of wiring, GP
113 fF and GN 98 fF (``layout/net_caps.py``).
Attempts, with the 6 dB peaking at ss_hot_lowrc and the 14 dB bandwidth at ss_hot, each from
``signoff sim signoff/cfoa_core.toml closed_loop`` on the extracted core:

- C_Z at 19 um square gave 0.731 dB and 15.70 MHz.
- R_S at l = 1.6 um with C_Z at 18.5 um gave 0.89 dB and 15.48 MHz, a worse trade than C_Z.
- C_Z at 18.75 um square gave 0.865 dB and 16.15 MHz and was kept. With the track order of the
  next note the whole run gives 0.863 dB and 16.15 MHz.

**The copies' NMOS drain 8.7% heavier than its twin.** The first stacked cascode array of
``cfoa_cfol`` ran its tracks Z, drain_n, VSS, drain_nx, X, so the strips of drain_nx crossed
the VSS track to reach their spine and drain_nx carried 18.77 fF against 17.21 fF on drain_n
(``layout/net_caps.py`` on the extracted core). The NMOS tracks now run X, drain_nx, VSS,
drain_n, Z, mirrored about VSS as in the PMOS array, which gives 18.32 fF against 17.67 fF (3.6%).
Mirroring the PMOS tracks as well (X, drain_px, VDD, drain_p, Z) put drain_px and drain_p 9.4%
apart, because the two PMOS drains then share spine slots of unequal length with the NMOS
drains, and a second NMOS row (2.9%) made the core 111.7 um tall, 15,279 um2 against the
15,000 um2 limit.

**Supply rejection of -37.6 dB on the drawn core.** With the NMOS cascode array of
``cfoa_cfol`` in two diffusion islands, VDD to OUT at 14 dB on the core extracted with wire
resistance was -37.6 dB at 1 MHz, ff_cold_highrc (-40.5 dB at tt), against -43.5 dB on the
schematic (``signoff sim signoff/cfoa_core.toml supply``). In scratch runs on copies of the
extracted netlist, shorting the VSS wiring of the array gave back -45 dB, moving the VSS pin
changed nothing, and tying the sources of the pair and the copies together gave -45.1 dB. The
cause is the ABBA order. The source strip at each end of an island carries one finger's current
and a shared strip two, so the class-AB ripple current (about 1 mA per volt of supply) raised the
pair's sources (the island ends) by 2.47 mV/V and the copies' by 2.84 mV/V, and the difference
reached OUT as a differential input. The array now breaks into an island after every ABBA
block (``"split": "blocks"`` in ``layout/cfoa_layout.py``), so pair and copies see the same strips
at both ends. The same run then gives -43.38 dB at ff_cold_highrc and -49.19 dB at tt. The core
stays 136.76 um x 97.09 um, and the whole core run then gives 0.868 dB of peaking at 6 dB and
16.15 MHz at ss_hot.

**The copies' NMOS drain 8.2% lighter than its twin after the split.** With an island for each
block, drain_nx carried 20.73 fF against 19.09 fF on drain_n (``layout/net_caps.py`` on the
extracted core). Each bus ran only from the spines to its own last strip, so the bus of drain_nx,
whose blocks stand at both ends of the row, crossed one more tap column and one more island than
that of drain_n, and the two new tap columns added 1.47 fF to it and 0.59 fF to drain_n. Every bus
of an array now runs the whole row. The two NMOS drains then carry 21.94 and 22.07 fF (0.6%), fold_p
and fold_m differ by 2.5% in the input follower and 2.0% in the output follower, and drain_px and
drain_p by 2.5%. Z gains 10 fF (167.6 fF of wiring) and GN 9 fF. The whole core run gives 0.905 dB
of peaking at 6 dB, ss_hot_lowrc, 16.06 MHz at ss_hot and -43.66 dB of supply rejection at
ff_cold_highrc.

**The model's fit of the output follower and its peaking above 1 dB.** On the extracted leaves
of the redrawn core (``signoff run signoff/cfoa.toml``) the model bench stopped at ss_hot, because
the two-pole fit of the output follower missed the simulation by 10.1% at 45 MHz, where the
follower, with Q 0.35, is a real pole near 50 MHz with more poles far above. The transistors
peaked by 0.979 dB at 6 dB, ss_hot_lowrc. Attempts, with figures from ``signoff sim
signoff/cfoa.toml closed_loop`` and ``model`` on the extracted leaves:

- The output follower fitted as a real pole times a pair with Q held, as the input follower
  is (``fitting.fit_pole_pair``). The fit holds at every corner, but the model peaks by
  1.17 dB at 6 dB, ss_hot_lowrc (1.19 dB with the two-pole form), 0.19 dB above the
  transistors. This was kept. With an ideal output follower the model does not peak at all, so the
  6 dB peaking at this corner is the output follower's phase inside the CFOA loop.
- The output follower's nulling device, narrowed from 3.2 to 2.9 um for a zero with more lead,
  gave 0.80 dB of peaking. At 2.6 um it gave 0.65 dB and the model 0.78 dB, but 15.91 MHz at
  ss_hot.
- 2.6 um with C_Z at 18.5 um square gave 0.76 dB of peaking and 16.33 MHz at ss_hot on the
  leaves and 0.91 dB in the model, and 0.70 dB and 15.91 MHz on the extracted core
  (``signoff sim signoff/cfoa_core.toml closed_loop``). This was kept.

**V(INM) peaking of 1.26 dB at the cold, low-R crossing.** ``make crossings`` on the extracted
leaves gave V(INM)/V(INP) peaking of 1.26 dB at 6 dB at ss, 1.14 V, 0 C, low R and C
(``signoff sim benches/crossings.toml closed_loop --corner ss_cold_lowrc``), where the locked
corners hold it to 0.58 dB. The state before the output follower's nulling device was narrowed
gave 1.04 dB there, so the miss predates that change. The input follower's Miller capacitor
sets V(INM) against the closed-loop peaking, which its copied current raises. Attempts, with
V(INM) at the crossing, and on the extracted leaves the 6 dB peaking at ss_hot_lowrc, the
model's peaking and the 14 dB bandwidth at ss_hot:

- A Miller capacitor of 23.5 um square (22 um before) gave 0.34 dB at the crossing, but 0.90 dB
  of closed-loop peaking.
- At 22.75 um the crossing read 0.76 dB, the peaking 0.84 dB and the model 0.975 dB.
- At 22.75 um with C_Z at 18.75 um they read 0.68 dB, 0.73 dB and 0.85 dB, but the extracted
  core gave 15.43 MHz at ss_hot.
- At 22.75 um with C_Z at 18.6 um they read 0.73 dB, 0.79 dB and 0.93 dB, with 16.09 MHz
  (15.68 MHz and 0.74 dB on the extracted core). This was kept.

C_Z grew with the Miller capacitor to hold the closed-loop peaking. With the output follower's
nulling device then at 2.6 um, C_Z at 18.6 um kept the extracted core's 14 dB bandwidth at
ss_hot 4.5% above its limit.

**Closed-loop peaking of 1.25 dB at the fast, hot, low-R crossing (open).** ``make crossings``
on the extracted leaves gives 1.25 dB of closed-loop peaking at 6 dB at ff, 1.14 V, 70 C, low R
and C (``signoff sim benches/crossings.toml closed_loop --corner ff_hot_lowrc_1v14``), against
0.79 dB at the worst locked corner. Low R and C speed the loop up (32 MHz at 14 dB there) while
the followers stay where the transistors put them. The state before this section's changes
(C_Z 18.75 um, output follower nulling device 3.2 um, input follower Miller capacitor 22 um)
gave 1.57 dB there. Attempts on the kept design, each on a scratch copy:

- The output follower's nulling device at 2.2 um gave 0.94 dB at the crossing and 0.56 dB at
  ss_hot_lowrc, but the output follower then peaks by 2.5 dB at ss_cold, 20 dB, because its
  zero falls below its output pole, and the extracted core's 14 dB bandwidth at ss_hot falls to
  15.21 MHz.
- The output follower's Miller capacitor at 14.5 um square (16 um kept), for a faster follower
  in the loop, gave 1.82 dB at the crossing, with the follower itself peaking 1.5 dB at ss, 0 C,
  low R and C.
- C_Z larger lowers the peaking at every corner, but the extracted core's bandwidth at ss_hot
  (15.68 MHz at 18.6 um) falls by about 0.25 MHz per 0.1 um of side (15.43 MHz at 18.75 um in
  the attempts of the note above), so the 0.25 dB needed here would take it below 15 MHz.

The row stays open in ``signoff/pending`` with 1.25 dB as its best figure on a design that meets
every locked row. The power-down devices add junction and wiring capacitance at GP, GPO, GN and
GNO, and with them the figure is 1.33 dB (``make crossings``, extracted leaves). The bandwidth at
ss_hot and the peaking at low R and C pull against each other through C_Z, and a compensation
whose zero does not follow the R and C corner is the next thing to try.

**No room for the hold delay in the bias column.** The power-down devices were meant for the
empty room between the NMOS and PMOS stacks of ``cfoa_bias``, about 9.6 um x 11.2 um, but the
8 um x 8 um MOS capacitor of the hold delay draws an array 11.0 um wide and 11.8 um tall. The
leaf now has a second column for the PD inverter, the bias switches and the hold delay, and the
four PMOS pull-ups sit in the old room under the diodes that they short. The core grew from
137.25 um to 152.32 um wide (14,789 um2). The two 8 um long devices of the delay are drawn
without dummies, since they match nothing, and short gates get a wider poly pad under their
contact, because the minimum pad left too little poly spacing between neighbours.

Power-down
----------

**QFG gates 85 mV from VQP when the hold opened.** The first hold switches across the QFG
resistors were transmission gates of 1/0.15 um (NMOS) and 2/0.35 um (PMOS). At ss_cold VQP
returns to 0.48 V, where the NMOS has about 0.1 V of overdrive and the PMOS is in weak
inversion, and GN rising from VSS pulled GP through the coupling capacitor faster than the
switch could hold it. GP sat 85 mV above VQP 0.6 us after PD fell and 8 mV when the hold opened,
and the wake-up time was 3.1 us (schematic, ``powerdown``). At 4 um each, GP was within 5 mV
of its final value 0.91 us after PD fell at ss_cold (extracted leaves), but the switches' junctions
and wiring on GP and GPO took the model's 6 dB peaking at ss_hot_lowrc from 0.93 to 0.999 dB
against its 1 dB limit (``model_peaking``, leaf run). Both halves are now 2 um wide, which gives
0.974 dB there and a wake-up time of 1.45 us at ss_cold (``signoff sim signoff/cfoa.toml model
closed_loop powerdown --corner ss_hot_lowrc,ss_cold``, extracted leaves).

**Hold delay of 0.45 us.** The first delay discharged its node with a 1:40 copy of the
reference current into a 6 um x 6 um MOS capacitor and opened the switches 0.45 us after PD
fell at tt, while VQP was still 0.4 mV from its final value and GP 4 mV (schematic). A 1:80 copy
(w = 0.42 um, l = 8 um) into 8 um x 8 um opens them 1.75 to 2.08 us after PD falls over the five
corners (``hold_us``), and every gate is within 0.3 mV of VQP when the switches open at tt.

**1.19 uA in power-down at ff, 1.26 V, 70 C.** The series switch at IBIAS (4/0.35 um) leaked 0.39
uA with V_SG = 0 and the two inverters' PMOS devices (1/0.35 um) 0.19 uA each, against 0.34 uA in
the 100 um output PMOS (schematic, operating point of the ``powerdown`` deck with PD high). At l =
0.35 um a ``pfet_01v8_lvt`` leaks about 0.2 uA per um of width there, while the output PMOS at l =
0.5 um leaks 3.4 nA per um. Every PMOS switch and inverter device is now 0.5 um long, and the
IBIAS switch is 8/0.5 um, which keeps the IBIAS pin at most 0.78 V (ss_cold) while the amplifier
runs. The IBIAS switch is a PMOS, because an NMOS there has too little V_GS at ss, 0 C to pass the
reference current. Its source sits near 0.65 V, so it is wide to keep the pin within the bias
source's compliance. The supply current in power-down is 0.52 uA at ff, 1.26 V, 70 C (schematic).
A length of 1 um gave 0.43 uA but made the core 15,502 um2, over its area limit.

Stability over the bias current and the load
---------------------------------------------

Figures in this section are from the extracted leaves, at ss_hot_lowrc and 6 dB unless stated,
from ``signoff sim signoff/cfoa.toml closed_loop --at ibias_ua=...`` or ``--at cload_pf=3``, and
from scratch sweeps that ran the same bench on copies of the project with changed sizes. The
locked rows run at IBIAS = 10 uA and 2 pF.

**Closed-loop peaking of 2.12 dB with IBIAS at 8 uA.** Every current in the amplifier is a copy
of IBIAS, while the loop's crossover is set by R_F and C_Z, so at 8 uA both followers are slower
at the same crossover. The input follower's inductance grows faster than the current falls,
because L is about 1/(g_m,AB g_m1/C_c), and ``zx`` reads 7.58, 5.35 and 4.09 uH at 8, 10 and
12 uA. With R_F = 7.78 kOhm and C_Z = 0.96 pF (the model's fit), L/(R_F C_Z) is
1.02 kOhm at 8 uA against an R_X of 0.98 kOhm (R_S plus the real part of Z_X at 35 MHz), so
the follower's own test is missed by 4% there and met at 10 uA (0.72 against 0.75 kOhm).

**V(OUT)/V(Z) peaking of 1.37 dB with IBIAS at 12 uA.** The output follower's nulling device
had its gate on VDD. Its conductance over g_m,out fell from 0.093 to 0.065 between 8 and 12 uA
at ss_cold (operating point, schematic), so the zero fell below the output pole as the current
rose. The device is now biased by a replica. A PMOS source from VBP feeds a native diode
stacked on an NMOS diode at the density of the output NMOS, and the nulling device's gate is
the top of that stack. Steps on the way, all on the schematic at ss_cold and ff_cold_highrc:

- A 5 uA replica with a 1 um native diode put VZG at 0.98 V, and the PMOS source fell into
  triode at 1.14 V, so the conductance ratio still moved 20% over IBIAS.
- A 4 um native diode kept the source saturated, but the NMOS diode (1.5 um) sat 16 mV above
  GNO at 8 uA and 12 mV at 12 uA, since it was in another width bin, and the ratio moved 13%.
- A 10 uA replica (PMOS 8/1 um, NMOS diode 3/0.5 um) with a 16 um native diode holds the
  NMOS diode within 4 mV of GNO, and the ratio moves 2.6% at ss_cold and 1.4% at
  ff_cold_highrc over IBIAS 8 to 12 uA. It leaves the PMOS source 0.28 V of V_SD at ss_cold,
  12 uA, against 0.19 V of V_DSAT. This is the kept bias. The native diode is wide, so that it
  runs near weak inversion, where its conductance scales with current.

With the replica alone (nulling device 11 um, 4 um diode, C_c unchanged) V(OUT)/V(Z) stayed
below 0.8 dB at 12 uA, but the 6 dB closed loop peaked 1.98 dB at 8 uA, 2.16 dB with 3 pF and
0.95 dB at 10 uA, more than the 0.83 dB before.

**Speed of the output follower.** Attempts to raise it within the power budget:

- Output devices 1.3 and 1.6 times wider (130/39 um and 160/48 um), with the nulling device
  scaled, gave a worst peaking over the cases of 1.86 to 3.15 dB. The wider gates load GNO, and with
  Miller compensation the output pole is about g_m,out C_c/(C_1 C_2 + C_c (C_1 + C_2)), so it
  barely moved.
- A smaller C_c (0.24 to 0.35 pF), for a higher g_m1/C_c, gave 5 to 20 dB with 3 pF, where the
  output pole falls below the follower's crossover.
- With a larger C_c (0.97 to 1.35 pF) and the old first stage, the zero moved above g_m1/C_c and
  the follower's response sagged by 4 dB between 5 and 60 MHz (``ofol_loop`` on the schematic,
  ss_cold, 12 uA).
- A first stage with 1.5 times the current (30 uA a side, 45 uA sources) was tried with C_c of
  0.65 to 0.97 pF and the nulling device from 26 to 34 um. C_c of 20 um square with a 30 um device
  is the kept point. It gives 1.51 dB at 8 uA, 1.38 dB with 3 pF, 0.80 dB at 10 uA, and
  V(OUT)/V(Z) below 0.001 dB in every case. With the layout changes of the DRC note below, the
  leaf run gives 1.45, 1.29 and 0.78 dB. At 32 um the transistors gave 0.90 dB at 10 uA but the
  Python model 1.045 dB (``model_peaking``), and at 28 um V(OUT)/V(Z) peaked 1.07 to 1.20 dB at 12
  uA.
- With the kept first stage and C_c, output devices 1.3 times wider (130/39 um) and a 30 um
  nulling device gave 1.22 dB at 8 uA and 0.93 dB with 3 pF, but V(OUT)/V(Z) peaked by 1.44 dB at
  ss_cold and 1.29 dB at ff_cold_highrc with IBIAS at 12 uA, and the 14 dB bandwidth at ss_hot
  fell to 15.77 MHz (leaves). A 36 um device gave 1.61 dB at 8 uA and 1.33 dB with 3 pF. A C_c of
  23 um square gave 1.26 to 2.20 dB at 8 uA over both output widths and 30 to 42 um devices.
- The whole bias raised 1.25 times (reference diode at l = 1.25 um), a quarter more current,
  gave 1.30 dB at 8 uA, but V(INM) peaked 1.61 dB at ss_cold, 6 dB, with IBIAS at 12 uA.

**The input follower at 8 uA.** Attempts on the input follower, with the kept output follower
(scratch sweeps of ``closed_loop`` on the extracted leaves):

- A narrower nulling device (3.5 um instead of 4.5 um, Miller capacitor 21.5 um square), for
  more lead, gave 1.21 dB at 8 uA and 0.95 dB with 3 pF, but V(INM) peaked by 4.97 dB at ss_cold,
  6 dB, with IBIAS at 12 uA. A 6 um device gave 1.74 to 2.27 dB at 8 uA.
- Its Miller capacitor at 21.5 or 24 um square with the 4.5 um device gave 1.50 to 1.53 dB at
  8 uA and 1.22 to 1.37 dB with 3 pF.
- A replica bias like the output follower's (10 uA from VBP, a 16 um native diode and an 8/0.8 um
  NMOS diode at the density of the class-AB NMOS at X), with nulling devices of 18 to 36 um,
  gave 0.96 to 3.62 dB at 8 uA and 3.4 to 17.9 dB of V(INM) peaking at ss_cold with IBIAS at
  12 uA. The NMOS diode moved from 3 mV to 7 mV below GN over IBIAS, because the class-AB
  current at X grows faster than IBIAS, and a source gated from VQP instead tracked worse.
  The input follower keeps its device with the gate on VDD.

The follower now draws 30 uA more in its first stage and 10 uA in the replica, and the core
draws 0.536 mW at tt (0.492 mW before). The rows ``peaking_bias`` and ``peaking_load`` stay
open with these figures. What is left is the input follower's L at 8 uA and the output pole
with 3 pF. Both need more transconductance at the same capacitance, and the attempts above
show that neither output width, C_c nor the whole bias buys it here.

**The crossing at ff, 1.14 V, 70 C, low R and C.** With the kept output follower the 6 dB closed
loop there peaks by 0.87 dB (``make crossings``, extracted leaves), so the row that stood open at
1.33 dB since the power-down devices is met. With IBIAS at 8 uA or 3 pF of load the same
crossing peaks by 1.56 and 1.51 dB, which stand open with the rows above.

**Bandwidth margin.** The row ``bw_margin`` asks 16.5 MHz at 14 dB on the extracted core. Core
runs at ss_hot gave 15.73 MHz before this change, 15.84 MHz with the 32 um nulling device and
15.58 MHz with the kept 30 um device. On the leaves, C_c of 21 and 22 um square gave 15.5 to
16.2 MHz. A smaller C_Z is the remaining lever, and it raises the peaking that is already open
at 8 uA and 3 pF, so it was not taken.

**Class-AB PMOS headroom against THD.** The class-AB PMOS pair at X and its copies keep 3 mV
above V_DSAT at ss_hot at the top of the input range (``headroom``, schematic), against an aim
of 25 mV. A lower VCPO gives them more V_SD. With the VCPO diode at 4.5 um instead of 5.5 um the
margin is 19 mV at ss_hot, and at 3.8 um 35 mV (the NMOS cascodes at 22 mV then become the
smallest). THD at ff, 1.14 V, 70 C, high R and C fell from -50.63 to -48.90 and -47.31 dBc
(``signoff sim signoff/cfoa.toml thd --corner ff_cold_highrc --at vdd=1.14 --at temp=70`` on the
extracted leaves, against the locked -50 dBc), and supply rejection at ss_hot from -44.0 to
-42.9 and -42.0 dB, because the PMOS cascodes at Z then run short of V_SD at the top of the Z
swing. The diode stays at 5.5 um, and the headroom aim and the THD aim of -52 dBc at that
crossing are both unmet.

**Results from a stale layout.** A trial that narrowed the reference diode (w = 3.2 um) stopped
the layout script, because the diode and the VCPO sink it shares an array with must have equal
fingers, and ``signoff sim`` then extracted the GDS of the previous trial and printed its figures
again. The scratch sweeps now delete ``build/gds`` before drawing and skip a trial whose drawing
fails, and the 1.25 times bias was tried as a diode of l = 1.25 um instead.

**DRC at the boundary of the output follower.** With the replica's PMOS in the top row, that
row became the widest part of the leaf and its guard ring came 0.25 um from the current
follower's ring (difftap.3, 0.27 um). With the PMOS beside the resistor in its own block, its
n-well came 1.2 um from the hold switch's well (nwell.2a, 1.27 um). The PMOS now shares the hold
switch's block and well. The core is 153.72 um x 101.89 um, 15,663 um2, over the 15,000 um2
that the earlier drawing kept, because of the 0.82 pF C_c, the 30 um nulling device and the
wider first stage.

Model
-----

**No noise run in the model's block deck.** With a ``save`` line for the AC vectors, every
``noise`` analysis of ``benches/model_blocks.sp`` stopped with "no data saved for Noise
analysis" after a converged operating point (tt, ngspice-45). The deck now saves everything.

**Bandwidth 12% low from the first fits.** A two-pole fit of 1/A over 0.1 MHz to
200 MHz was pulled by the followers' extra phase above 100 MHz and put the low-frequency gain
at 1.027, and a single resistive Z_X missed the rise of Re(Z_X) with frequency (7 Ohm at
1 MHz, 1 kOhm at 100 MHz at X, tt). The fits now take the gain at 10 kHz to 100 kHz, solve the
poles over 1 MHz to 50 MHz with each point weighted by the inverse of its frequency, and hold Z_X as
R_X + sL (1 - s tau_X). Combining the simulated block responses themselves, with no fit, gave
2.3% at tt (scratch script), so the structure of the model was never the error.

**The copies' Miller current is not one capacitor.** The current copied into Z when INP moves fits
0.91 pF, but when the load draws current from INM the first stage of the follower moves the other
plate of the Miller capacitor too, and the copied current fits 0.61 pF (tt). Using 0.91 pF for
both put the model's bandwidth about 5% higher (tt, scratch fit). The model keeps the two as C_m
and C_k.

Run time
--------

Times in this section are processor time per run on the extracted leaves (``signoff/cfoa.toml``)
or the extracted core (``signoff/cfoa_core.toml``), and you can read them in the run folders under
``build/signoff``. Figures are compared on the same corners before and after each change.

**``make`` took 17.6 minutes and a clean-clone CI 131 minutes of processor time.** ``make`` ran
its ten benches one ``signoff sim`` after another on one core. Three benches held most of the
time, offset (160 runs of 10 to 15 s), tracking (5 runs of 189 to 316 s) and THD (6 runs of
110 to 166 s). In every bench the default sparse solver took most of the time on the
extracted netlists. One operating point of the leaves took 5.0 s with it and 1.2 s with KLU
(tt, offset sample 1, scratch deck). Fixes:

- ``make`` runs the row benches of one corner in one ``signoff sim`` call over ``nproc`` cores.
  That call still prints every figure and exits non-zero if a row was missed or a run failed.
- Every row deck but ``noise`` sets ``.option klu``. With KLU, ``.noise`` prints no figures at all
  (ngspice-45), so ``noise`` and the model's block deck keep the default solver. Every figure that
  closed_loop, function, slew, power, supply and startup print at tt and ss_hot_lowrc on the
  leaves, and that the core's seven benches print at tt, was the same to the six digits printed,
  as were vos_mv, ib_ua and gain_db of all 32 offset runs at tt and at ss_hot_lowrc (sigma 3.2728
  and 3.3276 mV). The table below gives the time per run before and after.
- The offset transient stays at 4 us. It costs about 0.25 s of a 3.3 s run (0.15 s at
  1 us), against 0.9 s to read the netlist and two operating points, so a shorter one would save
  less than a tenth.

=============  ==============  =============  ============  ===========
Bench          Leaves before   Leaves after   Core before   Core after
=============  ==============  =============  ============  ===========
offset         11.5 s          3.3 s
closed_loop    6 s             2.5 s          10 s          3.1 s
function       45 s            11.5 s         77 s          17 s
slew           62 s            16 s           99 s          22 s
power          8 s             3.6 s
startup        20 s            6.2 s          32 s          7.6 s
=============  ==============  =============  ============  ===========

**Tracking sweep solved an operating point every 10 mV.** Every point of ``dc vsrc`` began
with gmin stepping (51 of 51 at tt), so the sweep took 189 s at tt (43 s with KLU).
The deck now ramps INP at 0.2 mV/us from 0.35 V to VDD - 0.35 V, holds 20 us at each end and
takes a solution point at least every 5 us, so at least every 1 mV of input, in 4.3 s. The
ramp's error is its slope times about 3.3 ns. Against the 10 mV sweep, ramps at 50 and
1 mV/us read 0.17 and 0.0033 mV high at the top of the range (tt, scratch decks). The deck
prints it as ``lag_mv``, 0.00066 to 0.00082 mV over the five corners, and prints
``step_mv`` and the range covered. The largest error stays at 0.35 V, where the lag adds to
it, and err_high_mv after the top hold is unchanged (0.22929 mV at tt).

==============  ====================  ===================
Corner          err_mv before (mV)    err_mv after (mV)
==============  ====================  ===================
tt              0.30101               0.30162
ss_cold         0.19631               0.19695
ss_hot_lowrc    0.33036               0.33096
ff_cold_highrc  0.31013               0.31076
==============  ====================  ===================

**THD ran two 6 us transients at 2 ns.** Each fix was read at ff, 1.14 V, 70 C (the row
thd_fast_hot, -50.639 dBc before) and at tt. KLU alone gave the same figure in 23 s. The
rescaling run at 4 ns and 3 us, with its fundamental from the third period, gave the same
rescaled input to 0.001 mV, and the analysed run over 5 us with one period to settle moved THD
by 0.0007 dB. A 4 ns step in the analysed run moved THD by 0.022 dB at the crossing and 0.04 dB
at tt and was not taken. The deck keeps four analysed periods and its rescaling to 400 mVpp, and
takes 18 s a run.

======================  ==================  =================
Case                    THD before (dBc)    THD after (dBc)
======================  ==================  =================
tt                      -60.5716            -60.5710
tt at 1.14 V, 70 C      -53.6690            -53.6685
ss_hot                  -54.4170            -54.4165
ff_cold_highrc          -62.6037            -62.6032
the crossing            -50.6390            -50.6387
======================  ==================  =================

After these, a clean-clone ``.ci/run`` on four cores took 10.7 minutes and 35 minutes of processor
time. Of that, offset took 8.8 minutes, the model bench with its planted fault 8.0 (the block
deck's seven operating points on the default solver), the other rows of the leaves 6.9, the core's
rows 5.3, ``make`` 3.9, and about 2 for installs, unit tests, extraction, DRC and LVS. ``make``
took 71 s after the layout on four cores.

Characterisation
----------------

**No time constant for GP at ss_hot_lowrc.** The first ``make characterise`` run used the
start-up row's post script as it stands, which fits the log of each gate's distance from VQP
between 2 mV and 100 mV after 1.5 us. At ss_hot_lowrc the low R corner lets GP settle so fast
that it is already within 2 mV of VQP at 1.5 us, so no point fell in the band and the QFG corner
frequency of that corner was missing. The post script now takes ``--fit-low``, and the
characterisation's own start-up bench (``power_on``) fits down to 0.2 mV. The row keeps its
2 mV floor, so its figures do not change.

**Figures of a post script not found.** The characterisation script first looked for the
fitted time constants in ``run.log``, where the deck prints its figures, and listed every
start-up run as failed. A post script prints into ``post.log`` beside it, so the script now
reads the post figures from there and fails if that file or a figure is missing.
