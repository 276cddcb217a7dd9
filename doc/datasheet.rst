coqfoa low-voltage CFOA
=======================

coqfoa is a current-feedback op-amp (CFOA) drawn as hard IP on SKY130 for a 1.2 V rail. It has
three stages built with quasi-floating gates (QFG): a QFG pseudo voltage follower at the input,
a class-AB QFG current follower into the high-impedance node Z, and a QFG output follower with
RC compensation. Plain mirrors distribute the bias from a 10 uA bench current. In every class-AB
pair the NMOS is driven and the PMOS gate is quasi-floating, coupled to the NMOS gate by a MIM
capacitor and biased through a kit poly resistor.

::

              +-----------+  GP, GN   +-----------+          +-----------+
    INP ----->| cfoa_xfol |==========>| cfoa_cfol |--- Z --->| cfoa_ofol |---+---> OUT
              |  input    |<--- X ----|  class-AB |    |     |  output   |   |
              |  follower |           |  pair and |   C_Z    |  follower |   |
              +-----------+           |  copies   |    |     +-----------+   |
                    ^                 +-----------+   VSS          ^         |
                    |                       | X                    |         |
                    +------- cfoa_bias -----|----------------------+         |
                             (IBIAS)       R_S (0.5 kOhm)                    |
                                            |                                |
    INM <-----------------------------------+---- R_F (9.0 kOhm) ------------+
     |
    R_G (user, res_high_po, w = 1.41 um)
     |
    VREF (mid-supply)

The input follower copies INP onto X, the output that its loop senses. The class-AB pair at X
supplies the current that the gain network draws from INM through R_S. Cascoded 1:1 copies of
that pair, drawn in one array with it, deliver the same current into Z, where C_Z integrates
it. The output follower copies Z onto OUT. R_F is on chip, and you set the gain with R_G, so
the gain is 1 + R_F/R_G.

Ports
-----

.. csv-table::
   :header: Port, Direction, Description
   :widths: 12 12 60

   INP, input, "Non-inverting input, 0.35 V to VDD - 0.35 V"
   INM, inout, "Inverting input, low impedance. R_G connects here."
   OUT, output, Drives 2 pF plus R_F + R_G
   IBIAS, input, "10 uA bias current sunk by the IP, from a source on the supply"
   PD, input, "Power-down, CMOS levels on VDD. High turns the amplifier off. Drive it, because it has no pull resistor."
   VDD, supply, 1.14 V to 1.26 V
   VSS, ground, Ground and substrate

Operating conditions
--------------------

.. csv-table::
   :header: Parameter, Range
   :widths: 30 50

   Supply VDD, 1.14 V to 1.26 V
   Temperature, 0 C to 70 C
   Load at OUT, 2 pF plus the feedback network
   Bias current into IBIAS, "10 uA, sunk by the IP"
   Closed-loop gain, "6 dB to 20 dB, set by R_G with the fixed on-chip R_F"
   Input voltage at INP, 0.35 V to VDD - 0.35 V

IBIAS reaches the drain and gate of an NMOS diode through a PMOS switch (8/0.5 um) that opens in
power-down. Feed it from a current source tied to VDD. The pin sits at 0.68 V to 0.78 V while the
amplifier runs (highest at ss_cold), so the source needs about 0.35 V of compliance below VDD.
Return R_G to a quiet reference at mid-supply. The testbenches drive INP through 1 kOhm and
return R_G to VDD/2.

The figures below hold at the five corners of the limits, which cover process, supply,
temperature and the kit's resistor and capacitor corners.

.. csv-table::
   :header: Corner, Process, VDD, Temperature, R and C
   :widths: 20 12 12 12 20

   tt, tt, 1.2 V, 27 C, typical
   ss_cold, ss, 1.14 V, 0 C, high
   ss_hot, ss, 1.14 V, 70 C, high
   ss_hot_lowrc, ss, 1.14 V, 70 C, low
   ff_cold_highrc, ff, 1.26 V, 0 C, high

Electrical characteristics
--------------------------

Each value is the worst over the five corners, or at the corner or crossing that the row names.
"Extracted core" is the extracted netlist of the whole drawn core. "Extracted leaves" is each
drawn block extracted on its own, under the schematic top with R_F and R_S. Both extractions
include wire resistance, and the figures are from the two runs named, on this revision. The gain error row
and the model's peaking row are the project's own, and they hold the specification's limits on
gain and peaking. Every other limit is the specification's.

.. csv-table::
   :header: Figure, Limit, Worst value, Corner, Source, Run
   :widths: 26 12 12 16 10 24

   "Closed-loop bandwidth, 14 dB", at least 15 MHz, 15.6 MHz, ss_hot, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Bandwidth margin, 14 dB (project row)", at least 16.5 MHz, "15.6 MHz, unmet", ss_hot, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Peaking, 6 to 20 dB", at most 1 dB, 0.72 dB, "ss_hot_lowrc, 6 dB", extracted core, ``signoff run signoff/cfoa_core.toml``
   "Input follower peaking in place, V(INM)/V(INP)", at most 1 dB, 0.33 dB, "ss_hot_lowrc, 6 dB", extracted core, ``signoff run signoff/cfoa_core.toml``
   "Output follower peaking in place, V(OUT)/V(Z)", at most 1 dB, 0.0003 dB, "ss_hot_lowrc, 20 dB", extracted core, ``signoff run signoff/cfoa_core.toml``
   "Gain, 80 mVpp at 100 kHz, 14 dB", 13.5 to 14.5 dB, 13.89 dB, ss_hot, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Slew rate, 0.37 V to 0.77 V step, 14 dB", at least 20 V/us, 23.3 V/us, ss_hot, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Power, mid-supply input, with the feedback network", at most 0.72 mW, 0.54 mW, tt, extracted core, ``signoff run signoff/cfoa_core.toml``
   "QFG settling, 20 us after power-up", at most 5 mV, 0.042 mV, ff_cold_highrc, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Supply rejection, VDD to OUT at 100 kHz and 1 MHz, 14 dB, INP and VREF at AC ground", at most -40 dB, -44.1 dB, ss_hot, extracted core, ``signoff run signoff/cfoa_core.toml``
   "IR drop from the VDD pin to any piece of VDD, quiescent", at most 5 mV, 1.89 mV, ff_cold_highrc, extracted core, ``signoff run signoff/cfoa_core.toml``
   "IR rise from the VSS pin to any piece of VSS, quiescent", at most 5 mV, 1.67 mV, ff_cold_highrc, extracted core, ``signoff run signoff/cfoa_core.toml``
   "Gain, 80 mVpp at 100 kHz, 14 dB", 13.5 to 14.5 dB, 13.90 dB, tt, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Gain error, 6 to 20 dB", within 0.5 dB, -0.14 dB, "ff_cold_highrc, 20 dB", extracted leaves, ``signoff run signoff/cfoa.toml``
   "Tracking error of INM, 0.35 V to VDD - 0.35 V, nominal devices", at most 20 mV, 0.33 mV, ss_hot_lowrc, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Input offset sigma, 30 mismatch samples, untrimmed", at most 5 mV, 3.75 mV, ss_hot, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Inverting-input bias current, nominal devices", within 0.5 uA, 0.020 uA, "ff_cold_highrc, 20 dB", extracted leaves, ``signoff run signoff/cfoa.toml``
   "Supply rejection, as above", at most -40 dB, -44.0 dB, ss_hot, extracted leaves, ``signoff run signoff/cfoa.toml``
   "THD, 400 mVpp at 1 MHz, 14 dB", at most -50 dBc, -54.4 dBc, ss_hot, extracted leaves, ``signoff run signoff/cfoa.toml``
   "THD at the fast, hot, low-supply crossing", at most -50 dBc, -50.63 dBc, "ff, 1.14 V, 70 C, high R and C", extracted leaves, ``signoff run signoff/cfoa.toml``
   "Input-referred noise at 1 MHz, 14 dB (stretch)", at most 25 nV/rtHz, "31.6 nV/rtHz, unmet", ss_hot, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Model against transistors, closed-loop bandwidth at 14 dB", at most 10%, 4.2%, ss_hot, model and extracted leaves, ``signoff run signoff/cfoa.toml``
   "Peaking of the model, 6 to 20 dB", at most 1 dB, 0.89 dB, "ss_hot_lowrc, 6 dB", model, ``signoff run signoff/cfoa.toml``
   "Supply current with PD high, bias source's output device included", at most 1 uA, 0.0081 uA, ss_hot, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Wake-up, PD falling to OUT within 10 mV and every QFG gate within 5 mV of its settled value", at most 10 us, 1.44 us, ss_cold, extracted leaves, ``signoff run signoff/cfoa.toml``
   "Largest of the closed-loop, V(INM) and V(OUT)/V(Z) peaking, 6 to 20 dB, IBIAS 8 and 12 uA (project row)", at most 1 dB, "1.45 dB, unmet", "ss_hot_lowrc, 6 dB, 8 uA", extracted leaves, ``signoff run signoff/cfoa.toml``
   "The same with 3 pF at OUT (project row)", at most 1 dB, "1.29 dB, unmet", "ss_hot_lowrc, 6 dB", extracted leaves, ``signoff run signoff/cfoa.toml``
   "Bandwidth at 14 dB, IBIAS 8 and 12 uA (project row)", at least 15 MHz, 15.7 MHz, "ss_hot, 12 uA", extracted leaves, ``signoff run signoff/cfoa.toml``

The noise row is a stretch goal and is not met. It is printed by every run and gates nothing.
Three project rows are not met and stand in ``signoff/pending``. With IBIAS at 8 uA (20% low)
the closed loop peaks by 1.45 dB at ss_hot_lowrc and 6 dB, and with 3 pF at OUT by 1.29 dB
there. Every other corner and gain holds 1 dB in both cases (0.85 dB at most). The 14 dB
bandwidth on the extracted core is 15.6 MHz at ss_hot against the project's 16.5 MHz margin.
If the 6 dB connection must hold 1 dB of peaking with slow, hot transistors and low R and C,
keep IBIAS at its nominal 10 uA and the load at 2 pF. From 10 dB up, every case with IBIAS at 8
or 12 uA or with 3 pF holds 1 dB at the locked corners and at the three crossings (0.97 dB at
most, ``make crossings``). Outside the locked corners the crossing at ff, 1.14 V, 70 C with
low R and C is run by ``make crossings`` (extracted leaves). ``doc/design_review.rst``,
"Crossings", gives every figure at the three crossings.

With nominal devices the inverting input draws at most 0.020 uA, because the copies are
exact twins of the pair at X. Mismatch gives it a sigma of 1.48 to 1.60 uA over the five
corners (``ib_ua`` in the offset runs of ``signoff run signoff/cfoa.toml``, extracted leaves).
R_F times that current adds about 12 to 16 mV of output offset sigma at any gain. In this revision
the two causes of the output offset add with a correlation of 0.31 to 0.35, and
the measured totals below are what to budget (30 mismatch samples, extracted leaves, ``make
records``, ``doc/records.rst``).

.. csv-table::
   :header: Gain, Corner, Mean (mV), Sigma (mV), Sigma of G vos (mV), Sigma of R_F ib (mV)
   :widths: 10 14 14 14 18 18

   6 dB, tt, 1.4, 18.1, 7.4, 14.2
   6 dB, ss_hot, 1.6, 19.6, 7.5, 15.7
   20 dB, tt, 2.4, 43.4, 36.8, 14.1
   20 dB, ss_hot, 2.4, 45.2, 37.4, 15.6

Power-down
----------

Assert PD to turn the amplifier off. A PMOS switch then opens the IBIAS path, so the pin rises
to the bias source's compliance and sinks nothing, and the reference gate is pulled to VSS. The
PMOS bias lines (VBP, VCP, VCPO, VQP) are pulled to VDD and VCN to VSS. The driven class-AB gates
(GN, GNO) go to VSS, and the quasi-floating gates (GP, GPO) follow VQP to VDD through the hold
switches described below, so both devices of every class-AB pair are off. OUT is not driven and
rests at VREF through R_F and R_G, and INM and INP draw no current.

A transmission gate (2/0.15 um NMOS, 2/0.35 um PMOS) sits across each QFG resistor. It is closed
in power-down and stays closed for a delay after PD falls, while a node charged in power-down
is discharged by a 1:80 copy of the reference current. The delay therefore starts when the bias
returns and follows the bias current rather than the process. The gates sit at VQP when the
switches open, so they do not settle through their 0.8 MOhm resistors (tau about 2 us).

.. csv-table::
   :header: Figure, tt, Worst, Corner, Source
   :widths: 40 12 12 18 14

   "Supply current with PD high, bias source's output device included (``idd_pd_ua``)", 0.0043 uA, 0.0081 uA, ss_hot, extracted leaves
   "Wake-up time from PD falling (``wake_us``)", 0.51 us, 1.44 us, ss_cold, extracted leaves
   "Hold delay, PD falling to the hold switches opening (``hold_us``)", 1.97 us, 2.26 us, ss_cold, extracted leaves
   "IBIAS pin voltage while running, bench PMOS mirror (``ibias_pin_v``)", 0.70 V, 0.78 V, ss_cold, extracted leaves

The figures are from ``signoff run signoff/cfoa.toml``, whose ``powerdown`` bench ramps the
supply with PD high, reads the supply current averaged over 4 us to 6 us, and releases PD with a
10 ns edge through 1 kOhm at 6 us. IBIAS comes from a kit PMOS mirror whose reference leg has a
supply of its own, so that only its output device is counted. At ff, 1.26 V, 70 C, which no
locked corner holds, the power-down current is 0.53 uA (``signoff sim signoff/cfoa.toml
powerdown --corner ff_cold_highrc --at temp=70``), mostly the 100 um output PMOS.

``benches/modes.sp`` (run by ``make blocks``) shows the mode changes at every corner. A supply ramp
with PD held high leaves OUT at VREF and the QFG gates at VDD, and releasing PD gives the idle
point of a ramp with PD low within 0.01 mV (OUT, GP and GPO). With OUT clipped high,
asserting PD takes OUT to VREF and releasing it clips OUT again, and when the input returns to
mid-supply OUT is within 10 mV of its idle value after at most 0.91 us (ss_cold, 0.05 to 0.08 us at the other corners).

Typical curves
--------------

.. image:: plot_response.png

Closed-loop response at 6, 10, 14 and 20 dB (extracted leaves at tt, from ``make plots``). The
dashed lines are the model fitted at tt.

.. image:: plot_zx.png

Impedance at INM, R_S + Z_X, against frequency (extracted leaves at tt and ss_hot_lowrc, from
``make plots``). The dashed lines are the model's R_S + R_X + sL (1 - s tau_X) up to 100 MHz.
Below 1 MHz the follower's inductance is smaller than the model's, which is fitted from 1 MHz to
50 MHz, where the loop's bandwidth lies.

.. image:: plot_step.png

Step response of the closed loop (extracted leaves at tt, from ``make plots``).

.. image:: plot_noise.png

Input-referred noise at 14 dB with the 1 kOhm source (extracted leaves at tt and ss_hot, from
``make plots``). The dashed lines are the model. Above about 50 MHz, where the closed loop has
rolled off, the model overstates the noise.

Behavioural model
-----------------

The Python model in ``model/cfoa_model.py`` stands in for the transistors in small-signal work:
gain error, transimpedance, inverting-input resistance, closed-loop response and input noise.
Its parameters are fitted at each corner to block simulations of the drawn leaves, extracted,
by the ``model`` bench of ``signoff/cfoa.toml`` (``benches/model.py`` with the deck
``benches/model_blocks.sp``). The same run simulates the whole amplifier at 14 dB, so each fit
is checked against the transistors at its own corner.

The model holds these blocks:

::

    input follower     V(X)    = A(s) V(INP) - Z_X(s) I
                       A(s)    = a_x / ((1 + s/w_p) (1 + s/(w_x Q_x) + s^2/w_x^2))
                       Z_X(s)  = R_X + sL (1 - s tau_X + s^2 kappa_X),   Z_INM = R_S + Z_X
    copies into Z      I_Z     = k A(s) (g_d + s C_m/(1 + s tau_m)) V(INP)
                                 + k (1 + s tau_k - s C_k Z_X) I
    Z node             V(Z)    = I_Z / (1/Z_0 + s C_Z)
    output follower    V(OUT)  = A_o(s) V(Z),   A_o a real pole times a pair, like A
    gain network       I       = V(INM)/(R_F || R_G) - V(OUT)/R_F

I is the current drawn from INM. With T = A_o k (1 + s tau_k - s C_k Z_X) Z_Z, the feedforward
M = A_o (I_Z per volt at INP) Z_Z and D = R_F + G Z_INM + T, the closed loop is

::

    V(OUT)/V(INP) = M + T (G A - M) / D

D/Z_Z holds the s^2 G L C_Z term, and C_m and C_k carry the Miller and X-node current that the
copies pass into Z. Taking either out lowers the 14 dB bandwidth by 11.1% to 17.3%
(``doc/model_records.rst``). The input-referred noise adds in power the follower's
open-circuit noise at INM, the copies' current noise into Z (referred to INM, this is the
inverting-input current noise i_z/k), the output follower's noise and the thermal noise of
R_F, R_G and the source, each through its own transfer to OUT. Each source is fitted as a white
level with a 1/f corner. The follower's and the copies' noise share the class-AB pair, and
that correlation is left out.

The fits use the block responses of ``benches/model_blocks.sp``, in which every block is wired
as in the top with Z held by a source and INM left open, so nothing loads Z_X. A drives INP, a
test current into INM gives Z_INM, Z_X and the copy gain, and a drive at Z gives its admittance
and the output follower in place. The follower and impedance fits use 1 MHz to 50 MHz, about
twice the highest closed-loop bandwidth. Above about 60 MHz the followers have more phase than
the fitted poles give, so do not use the model there.

Fitted parameters at each corner, extracted leaves (``signoff run signoff/cfoa.toml``, model
bench). Q_x and Q_o are held at 0.707, because the band cannot tell them from the split
between the pair and the real pole. Where the pair lies far above the band (the output
follower at every corner but ss_hot_lowrc) the real pole alone carries the response.

.. csv-table::
   :header: Parameter, tt, ss_cold, ss_hot, ss_hot_lowrc, ff_cold_highrc
   :widths: 30 12 12 12 14 14

   "R_X (Ohm)", 7.7, 7.7, 9.9, 9.7, 6.8
   "R_S (Ohm)", 508, 567, 579, 441, 576
   "L (uH)", 4.86, 4.89, 5.92, 5.33, 4.61
   "tau_X (ns)", 1.35, 1.46, 1.58, 1.22, 1.48
   "kappa_X (ns^2)", 1.32, 3.27, 4.03, 1.43, 1.34
   "Input follower pair f_x (MHz), real pole (MHz)", "136, 105", "288, 63", "308, 53", "171, 93", "114, 118"
   "Copy gain k", 0.9996, 0.9996, 0.9996, 0.9996, 0.9995
   "C_m, C_k (pF)", "1.35, 1.32", "1.46, 1.45", "1.45, 1.39", "1.23, 1.22", "1.47, 1.40"
   "tau_k (ns)", 0.71, 0.68, 0.64, 0.59, 0.81
   "Z_0 (kOhm)", 866, 882, 817, 817, 887
   "C_Z (pF)", 1.03, 1.13, 1.13, 0.96, 1.10
   "Output follower pair f_o (MHz), real pole (MHz)", "1043, 57", "2805, 53", "2725, 45", "358, 64", "2128, 55"
   "R_F (kOhm)", 8.99, 10.02, 10.39, 7.78, 10.18

C_Z is the whole capacitance at Z: the 0.7 pF MIM capacitor, the copies' drains and the output
follower's input. The model against the transistors at 14 dB, the same run:

.. csv-table::
   :header: Figure, tt, ss_cold, ss_hot, ss_hot_lowrc, ff_cold_highrc
   :widths: 30 12 12 12 14 14

   "Bandwidth, model (MHz)", 22.5, 17.1, 16.7, 30.4, 17.0
   "Bandwidth, transistors (MHz)", 21.8, 16.4, 16.0, 29.5, 16.5
   "Bandwidth error (%)", 3.5, 3.8, 4.2, 3.2, 2.8
   "Gain error, model (dB)", -0.092, -0.101, -0.095, -0.086, -0.102
   "Gain error, transistors (dB)", -0.092, -0.101, -0.094, -0.086, -0.102
   "Noise at 1 MHz, model (nV/rtHz)", 26.8, 26.2, 31.6, 27.5, 27.2
   "Noise at 1 MHz, transistors (nV/rtHz)", 26.8, 26.2, 31.6, 27.4, 27.2
   "Transimpedance (kOhm)", 865, 881, 816, 815, 885
   "Inverting-input resistance (Ohm)", 516, 575, 589, 450, 582

Over gain the model's bandwidth stays within 6.3% of the extracted leaves' from 10 to 26 dB at
every corner (``doc/model_records.rst``, ``make records``). It reads low where the closed loop
is faster than its 50 MHz fitting band: -10.6% at 8 dB and -27.2% at 6 dB at ss_hot_lowrc,
and -29% to -57% at 0 and 2 dB. Its peaking is within 0.11 dB of the transistors' from 6 to
26 dB at every corner (0.89 dB against 0.78 dB at 6 dB, ss_hot_lowrc), within 0.17 dB at 4 dB,
and up to 0.51 dB low at 0 dB.

The copies' current noise is the largest source. At tt it is about 8.3 pA/rtHz at 1 MHz, which
refers to about 19 nV/rtHz at INP through (R_F + G Z_INM)/G, against about 17.5 nV/rtHz from the
follower itself (the fitted noise parameters of the same run at tt).

The model also prints the largest closed-loop peaking it predicts at 6, 10, 14 and 20 dB. Its
row ``model_peaking`` holds that to the peaking limit of 1 dB (worst 0.89 dB, ss_hot_lowrc at
6 dB, where the extracted leaves peak by 0.78 dB: the model reads high there). A C_Z drawn at
half its area makes the fitted model peak by 2.2 dB to 5.1 dB (the fault run of the same
``signoff run``), and the planted fault ``tests/faults/cz_half_size.patch`` checks that the row
catches it.

To use the model, load a fitted parameter set and evaluate it:

.. code-block:: python

    import json, sys
    import numpy as np
    sys.path.insert(0, "model")
    import cfoa_model

    values = json.load(open("build/signoff/cfoa/spec/model/tt/parameters.json"))
    rg_14db = values.pop("rg_ohm")
    p = cfoa_model.Parameters(**values)
    frequency = np.logspace(4, 9, 2001)
    rg = cfoa_model.rg_for_gain(p.rf_ohm, rg_14db, 14, 20)
    print(cfoa_model.bandwidth(frequency, cfoa_model.closed_loop(p, frequency, rg)))

``signoff run signoff/cfoa.toml`` leaves one ``parameters.json`` for each corner. ``make
records`` fits every corner again and writes ``doc/model_records.rst``: bandwidth and peaking
from 0 to 26 dB, the input noise from 10 kHz to 100 MHz, and the bandwidth with each term of
the model taken out.

Setting the gain
----------------

R_G must be the same kit resistor as R_F, ``sky130_fd_pr__res_high_po`` at w = 1.41 um. The
kit model is a head in series with a body:

   R = 345.8312/(w_eff + 0.1558) + 325 (l + 0.247)/w_eff Ohm

with w_eff = 1.409 um at w = 1.41 um and 325 Ohm/sq as the typical sheet resistance. The head
adds 221.0 Ohm at this width. R_F has l = 37.81 um, which gives 8.999 kOhm. For a gain G, solve
R_G = R_F/(G - 1), then l = (R_G - 221.0) w_eff/325 - 0.247 um, as the testbenches do.

.. csv-table::
   :header: Gain (dB), G (V/V), R_G (kOhm), l (um)
   :widths: 14 14 16 16

   0, 1, none, no R_G
   6, 1.995, 9.042, 38.00
   10, 3.162, 4.162, 16.84
   14, 5.012, 2.243, 8.52
   20, 10.00, 1.000, 3.13
   26, 19.95, 0.475, 0.85

The lengths follow from the typical values of the kit model. R_F and R_G track over the corners
because they are the same type at the same width, and the head and the sheet resistance of the
model move by nearly the same fraction between the high and low R corners. The gain error row
holds the result at every corner from 6 to 20 dB.

The IP is specified for gains of 6 to 20 dB. Below 6 dB the loop peaks more, by 2.3 to 3.9 dB at
1 dB gain and by 1.1 to 2.1 dB at 3 dB gain over the five corners (ss_hot_lowrc worst,
extracted leaves, ``signoff sim signoff/cfoa.toml closed_loop --corner CORNERS --at
gain_db=1,3``). At 0 dB, with R_G left out, it peaks by up to 4.8 dB (ss_hot_lowrc), and at
26 dB the bandwidth falls to 8.5 MHz at ss_hot (``make records``, ``doc/records.rst``,
extracted leaves).

Layout
------

``make layout`` draws the core with ``layout/cfoa_layout.py`` into ``build/gds``, one cell per
block and the top cell ``cfoa``, 153.72 um x 101.89 um (15,663 um2). The script reads every
device size, resistor length and capacitor size from ``cells/``. The blocks stand side by side,
from left to right ``cfoa_bias``, ``cfoa_xfol``, ``cfoa_cfol`` and ``cfoa_ofol``, between a VSS
rail along the bottom and a VDD rail along the top, each 3.5 um wide in metal 1 and metal 2 with
via arrays. R_S and R_F lie under the VSS rail. ``make layout-png`` redraws the picture below
with KLayout.

.. image:: layout.png

Layout of the drawn core (from ``make layout-png``).

The positions below are those of ``make layout``, in the coordinates of the cell ``cfoa``,
whose bounding box runs from (0, -2.81) to (153.72, 99.08) um. The labels are on the pin
layers' label purposes (met1 68/5, met3 70/5, met4 71/5).

.. csv-table::
   :header: Port, Layer, "Label at x, y (um)", Edge
   :widths: 12 12 22 28

   PD, met4, "0.3, 4.4", left
   IBIAS, met4, "0.3, 5.4", left
   INP, met4, "0.3, 12.4", left
   INM, met3, "72.1, -1.9", bottom
   OUT, met3, "114.7, -1.9", bottom
   VSS, met1, "76.9, 1.8", "rail along the bottom, 3.5 um"
   VDD, met1, "76.9, 97.3", "rail along the top, 3.5 um"

The core draws nothing above met4, which carries the MIM top plates. The substrate is tapped to
VSS only. Every block taps it to its own VSS, which lets each block match when it is extracted
alone. The matching and isolation measures are these:

- The class-AB pair and its copies are one array of ABBA blocks, in which each block stacks the
  rail strip, the device, the shared drain strip and the cascode; the NMOS array has an island
  and a tap column for each block, so that pair and copies see the same rail strips.
- The input pairs are common-centroid arrays.
- Every diffusion island ends in a dummy in the same diffusion, whose gate and both strips are
  on the net of the island end, so that a native dummy cannot conduct. The hold delay's 8 um
  long current source and MOS capacitor, which match nothing, have none.
- Gates are contacted on the same side of every pair, and every bus of an array runs the whole
  row. The paired nets' wiring capacitances agree within 2.7% (``python3 layout/net_caps.py``
  on the core run's extraction, as in ``doc/design_review.rst``, "Review of the drawn core").
- Every array sits in a tap ring strapped in metal 1 with a contact every micron, with tap bars
  between rows; the PMOS arrays sit in n-well rings, and the class-AB PMOS arrays inside p+
  guard rings as well.
- Each QFG resistor is a serpentine of equal segments with a dummy segment at each side.
- Every capacitor is a MIM capacitor; C_Z lies over the class-AB PMOS array.

Fingers keep the width bin of their schematic device, because the kit's models are binned by
finger width and a narrow finger carries a different current density. In ``signoff run
signoff/cfoa_core.toml`` DRC in KLayout and Magic reports no violation; density and antenna
rules were not run (no cell is marked for density). LVS matches 72 devices and 7 ports, and the
extraction with wire resistance holds 2287 fF and 11126 resistors of wiring. The largest IR
drop from the pins to any device at the quiescent point is 1.88 mV on VDD and 1.42 mV on VSS
(ff_cold_highrc, 1.84 and 1.36 mV at tt).

Changes from the 0.18 um, 1 V original, and why
-----------------------------------------------

The design is adapted from "Low-Voltage CFOA with Bulk-Driven, Quasi-Floating-Gate and
Bulk-Driven-Quasi-Floating-Gate MOS Transistors" (T. Thongleam). That paper gives three
versions, bulk-driven (Section III.A), QFG (Section III.B) and bulk-driven QFG (Section III.C).
This design uses the QFG technique alone, as its requirement says, and no device is
bulk-driven. The original's figures are context only.

**Supply.** The original runs from 1 V in 0.18 um CMOS (Section IV). coqfoa runs from 1.14 V to
1.26 V, because SKY130's thresholds need the extra headroom. An input pair of the kit's
low-threshold 1.8 V devices would be off at the bottom of the input range (see the threshold
choices below), and at 1.14 V the
class-AB PMOS pair and its copies keep as little as 3 mV of V_SD - V_DSAT (ss_hot, top of the
input range, ``headroom`` bench of ``make blocks``, schematic). No run was made at 1 V.

**QFG bias resistors.** The original sets the quasi-floating gates from fixed bias voltages
(V_B3 = 0.5 V in Section III.B) through large resistors, whose device and value its text does
not give. Here every QFG resistor is a kit ``res_high_po`` serpentine, 800 um long at
w = 0.35 um (about 0.8 MOhm), from the node VQP to the PMOS gate. VQP is a diode at the current
density of the class-AB PMOS devices. The resistor is sized for the settling row. Because the stage's
own loop moves the driven gate against the idle one, the time constant is
R (C (1 + g_m,idle/g_m,driven) + C_gate), which is about 1.7 us at tt and 2.1 us at ss_hot by
calculation. With 1.5 MOhm and 1 pF the same calculation gives 4.5 us at ss_hot, which misses
5 mV at 20 us.

**Threshold choices.** The input pairs of both followers are native ``nfet_03v3_nvt`` devices
(L = 0.9 um), because an ``nfet_01v8_lvt`` pair is off with its gates at 0.35 V at ss, 0 C and
1.14 V. The native models stop at L = 0.9 um, so the pairs get their matching from width. The
original instead reaches its input range with QFG input devices biased at 0.5 V (Section III.B),
while here the quasi-floating devices are the idle PMOS of each class-AB pair. Every other
transistor is a low-threshold 1.8 V device (``nfet_01v8_lvt``, ``pfet_01v8_lvt``), to keep the
stacked gate-source and drain-source voltages inside 1.14 V. The PMOS stack of each class-AB
copy and its cascode, for example, shares the top 0.35 V of the Z swing. The kit has no native PMOS,
and its native NMOS is a 3.3 V thick-oxide device whose models stop short of the L = 1 um that
the mirrors use, so the native device is kept for the input pairs and the nulling devices.

**Compensation.** The original compensates with two resistors and three capacitors (R_C1, R_C2
and C_C1 to C_C3, Section III.A). coqfoa uses four elements:

- A Miller capacitor in each follower, about 1.07 pF (22.75 um square) in the input follower and
  about 0.82 pF (20 um square) in the output follower. Without it the INM pole of the input follower falls near its loop crossover.
- A nulling device in series with each Miller capacitor, a native NMOS in triode. Its
  conductance tracks the class-AB g_m over process and temperature and ignores the resistor
  corner. Poly nulling resistors failed at ff_cold_highrc, where the high R corner put the
  output follower's zero below its output pole and let the input follower alone peak by 5.9 dB
  (schematic, ``xfol_loop`` bench). In the input follower the gate is on VDD. In the output
  follower the gate is one replica gate-source voltage above GNO: a 10 uA PMOS source feeds a
  wide native diode stacked on an NMOS diode at the density of the output NMOS, so the device's
  conductance also follows the output stage's g_m over IBIAS. Its ratio to g_m,out moves by
  2.6% at ss_cold and 1.4% at ff_cold_highrc over IBIAS 8 to 12 uA (schematic operating
  point), against 30% with the gate on VDD, and V(OUT)/V(Z) stays below 0.001 dB with IBIAS at
  12 uA on the extracted leaves.
- R_S = 0.5 kOhm between X and INM, outside the input follower's loop. The follower's output is
  inductive, Z_X = R_X + sL, and the loop current raises V(INM) by about G L C_Z w^2 at high
  gain. R_S gives Z_X the real part that keeps V(INM) flat. Without it V(INM) peaked by 1.63 dB
  at 20 dB, ss_hot_lowrc (schematic, ``closed_loop`` bench).
- C_Z, about 0.72 pF of MIM (18.6 um square) at Z, which sets the dominant pole with R_F. The
  cascode drains, the output follower's input and the wiring add about 0.3 pF at Z (the model's
  fitted C_Z is 1.02 pF at tt), which does not follow the MIM corner.

With R_S in place, R_F was lowered from 12 kOhm to 9.0 kOhm so that W = R_F + G R_S stays near
12 kOhm at 14 dB (11.5 kOhm). With the smaller C_Z this buys back the bandwidth that R_S cost.
THD, output offset and gain error grow with W, and a smaller C_Z alone would have left W
large.
