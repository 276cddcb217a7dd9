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
                         (IBIAS, PD)       R_S (0.5 kOhm)                    |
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
   :header: Port, Direction, Voltage range, Description
   :widths: 10 10 22 48

   INP, input, 0.35 V to VDD - 0.35 V, Non-inverting input
   INM, inout, "VREF plus the input signal, within 0.35 V to VDD - 0.35 V", "Inverting input, low impedance. Connect R_G from here to VREF. The peaking rows and the bias and load ranges over which they hold are met with no capacitance at INM beyond that of R_G. Capacitance added at INM raises the peaking, most at 6 dB, and a small amount takes the 6 dB peaking at ss_hot_lowrc over 1 dB. Place R_G beside the INM pin and keep the route short."
   OUT, output, 0.37 V to 0.71 V for a gain within 1% (every corner), "Drives 2 pF plus R_F + R_G. Rests at VREF through R_F and R_G in power-down."
   IBIAS, input, 0.68 V to 0.78 V while running, "Sinks 10 uA from a current source on VDD. Rises to the source's compliance in power-down."
   PD, input, VSS or VDD, "Power-down, high turns the amplifier off. You must drive it, because it has no pull resistor and a floating PD leaves the amplifier in an undefined state."
   VDD, supply, 1.14 V to 1.26 V, Supply
   VSS, ground, 0 V, Ground and substrate

Operating conditions
--------------------

.. csv-table::
   :header: Parameter, Range
   :widths: 30 50

   Supply VDD, 1.14 V to 1.26 V
   Temperature, 0 C to 70 C
   Bias current into IBIAS, "10 uA nominal. Every peaking row holds from 9.25 uA to 12 uA."
   Load at OUT, "2 pF plus the feedback network. Every peaking row holds up to 2.5 pF."
   Closed-loop gain, "6 dB to 20 dB, set by R_G with the fixed on-chip R_F"
   Input voltage at INP, 0.35 V to VDD - 0.35 V

IBIAS reaches the drain and gate of an NMOS diode through a PMOS switch (8/0.5 um) that opens in
power-down. Feed it from a current source tied to VDD with about 0.35 V of compliance below VDD,
because the pin sits at 0.68 V to 0.78 V while the amplifier runs (highest at ss_cold). Return
R_G to a quiet reference at mid-supply. The testbenches drive INP through 1 kOhm and return R_G
to VDD/2.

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

The figures come from three runs on this revision:

- The core run, ``signoff run signoff/cfoa_core.toml``, simulates the extracted netlist of the
  whole drawn core ("extracted core").
- The leaf run, ``signoff run signoff/cfoa.toml``, simulates each drawn block extracted on its
  own under the schematic top with R_F and R_S ("extracted leaves"), and fits the model to them.
- The characterisation, ``make characterise``, runs the benches of ``benches/characterisation.toml``
  on the extracted core and those of ``benches/margins.toml`` on the extracted leaves. Its tables
  are in ``doc/characterisation.rst``.

Both extractions include wire resistance. The typical column is the tt corner of the same run,
and the worst column is the worst over the five corners, or at the crossing that the row names.
Where a row covers several gains, both columns take the worst gain. The gain error row and the
model's peaking row are the project's own and hold the specification's limits on gain and
peaking. The rows marked "project row" are the project's own margins. Every other limit is the
specification's.

.. csv-table::
   :header: Figure, Limit, Typical (tt), Worst, Worst at, Source
   :widths: 30 12 10 12 16 14

   "Closed-loop bandwidth, 14 dB, 2 pF", at least 15 MHz, 21.1 MHz, 15.6 MHz, ss_hot, extracted core
   "Bandwidth margin, 14 dB (project row)", at least 16.5 MHz, 21.1 MHz, "15.6 MHz, unmet", ss_hot, extracted core
   "Peaking, 6 to 20 dB", at most 1 dB, 0.17 dB, 0.72 dB, "ss_hot_lowrc, 6 dB", extracted core
   "Input follower peaking in place, V(INM)/V(INP)", at most 1 dB, 0.07 dB, 0.33 dB, "ss_hot_lowrc, 6 dB", extracted core
   "Output follower peaking in place, V(OUT)/V(Z)", at most 1 dB, 0.0001 dB, 0.0003 dB, "ss_hot_lowrc, 20 dB", extracted core
   "Gain, 80 mVpp at 100 kHz, 14 dB", 13.5 to 14.5 dB, 13.92 dB, 13.89 dB, ss_hot, extracted core
   "Slew rate, 0.37 V to 0.77 V step, 14 dB", at least 20 V/us, 28.4 V/us, 23.3 V/us, ss_hot, extracted core
   "Power, mid-supply input, with the feedback network and IBIAS", at most 0.72 mW at tt, 0.536 mW, "0.574 mW (characterisation)", ff_cold_highrc, extracted core
   "QFG settling, 20 us after power-up", at most 5 mV, 0.021 mV, 0.042 mV, ff_cold_highrc, extracted core
   "Supply rejection, VDD to OUT at 100 kHz and 1 MHz, 14 dB", at most -40 dB, -49.4 dB, -44.1 dB, ss_hot, extracted core
   "IR drop from the VDD pin to any piece of VDD, quiescent", at most 5 mV, 1.85 mV, 1.89 mV, ff_cold_highrc, extracted core
   "IR rise from the VSS pin to any piece of VSS, quiescent", at most 5 mV, 1.60 mV, 1.67 mV, ff_cold_highrc, extracted core
   "Gain error, 6 to 20 dB", within 0.5 dB, -0.13 dB, -0.14 dB, "ff_cold_highrc, 20 dB", extracted leaves
   "Tracking error of INM, 0.35 V to VDD - 0.35 V, nominal devices", at most 20 mV, 0.30 mV, 0.33 mV, ss_hot_lowrc, extracted leaves
   "Input offset sigma, 30 mismatch samples, untrimmed", at most 5 mV, 3.69 mV, 3.75 mV, ss_hot, extracted leaves
   "Inverting-input bias current, nominal devices", within 0.5 uA, 0.019 uA, 0.020 uA, "ff_cold_highrc, 20 dB", extracted leaves
   "THD, 400 mVpp at 1 MHz, 14 dB", at most -50 dBc, -60.6 dBc, -54.4 dBc, ss_hot, extracted leaves
   "THD at ff, 1.14 V, 70 C, high R and C", at most -50 dBc, none, -50.63 dBc, that crossing, extracted leaves
   "Input-referred noise at 1 MHz, 14 dB (stretch)", at most 25 nV/rtHz, 26.8 nV/rtHz, "31.6 nV/rtHz, unmet", ss_hot, extracted leaves
   "Model against transistors, bandwidth at 14 dB", at most 10%, 3.5%, 4.2%, ss_hot, model and extracted leaves
   "Peaking of the model, 6 to 20 dB", at most 1 dB, 0.12 dB, 0.89 dB, "ss_hot_lowrc, 6 dB", model
   "Supply current with PD high, bias source's output device included", at most 1 uA, 0.0043 uA, 0.0081 uA, ss_hot, extracted leaves
   "Wake-up, PD falling to OUT within 10 mV and every QFG gate within 5 mV", at most 10 us, 0.51 us, 1.44 us, ss_cold, extracted leaves
   "Largest peaking of the loop and both followers, IBIAS 8 and 12 uA (project row)", at most 1 dB, 0.44 dB, "1.45 dB, unmet", "ss_hot_lowrc, 6 dB, 8 uA", extracted leaves
   "The same with 3 pF at OUT (project row)", at most 1 dB, 0.27 dB, "1.29 dB, unmet", "ss_hot_lowrc, 6 dB", extracted leaves
   "Bandwidth at 14 dB, IBIAS 8 and 12 uA (project row)", at least 15 MHz, 21.1 MHz, 15.7 MHz, "ss_hot, 12 uA", extracted leaves

The slew rate is specified at 14 dB. At higher gain the 400 mV step is limited by the
closed-loop bandwidth, and at 20 dB its peak dV/dt falls below 20 V/us at most corners.

The leaf run gives the same rows of gain, supply rejection and peaking as the core run, within
0.02 dB of gain, 0.1 dB of supply rejection and 0.06 dB of peaking. The table gives the core's.
The power row is judged at tt only, and the worst value comes from the characterisation.

The noise row is a stretch goal and is not met. It is printed by every run and gates nothing.
Three project rows are not met and stand in ``signoff/pending``. With IBIAS at 8 uA (20% low)
the closed loop peaks by 1.45 dB at ss_hot_lowrc and 6 dB, and with 3 pF at OUT by 1.29 dB
there. Every other corner and gain holds 1 dB in both cases (0.85 dB at most). The 14 dB
bandwidth on the extracted core is 15.6 MHz at ss_hot against the project's 16.5 MHz margin.
Outside the locked corners, ``make crossings`` (extracted leaves) runs each block's shortest
bench at the crossings of supply, temperature and R and C that the corners do not hold.
``doc/design_review.rst``, "Crossings", gives every figure at the three crossings.

With nominal devices the inverting input draws at most 0.020 uA, because the copies are
exact twins of the pair at X. Mismatch gives it a sigma of 1.48 to 1.60 uA over the five
corners (``ib_ua`` in the offset runs of the leaf run). R_F times that current adds about 12 to
16 mV of output offset sigma at any gain. The two causes of the output offset add with a
correlation of 0.31 to 0.35, so budget the measured totals below (30 mismatch samples,
extracted leaves, ``make records``, ``doc/records.rst``).

.. csv-table::
   :header: Gain, Corner, Mean (mV), Sigma (mV), Sigma of G vos (mV), Sigma of R_F ib (mV)
   :widths: 10 14 14 14 18 18

   6 dB, tt, 1.4, 18.1, 7.4, 14.2
   6 dB, ss_hot, 1.6, 19.6, 7.5, 15.7
   20 dB, tt, 2.4, 43.4, 36.8, 14.1
   20 dB, ss_hot, 2.4, 45.2, 37.4, 15.6

Integration figures
-------------------

The figures in this section come from ``make characterise`` on the extracted core, with the
14 dB connection, 2 pF, INP driven through 1 kOhm and R_G returned to VREF, unless a figure
names other settings. ``doc/characterisation.rst`` holds every corner and the commands.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: plot_supply.png

The curve is the gain from a ripple on VDD to OUT, with INP and VREF held quiet. It rises from
10 kHz to about 100 kHz, near the QFG corner frequency given below, stays flat up to about
2 MHz, and rises again above that as the loop gain falls, to between -10 dB and -3 dB at
100 MHz. Decouple VDD above a few MHz if OUT must stay clean there.

.. csv-table::
   :header: Frequency, Typical (tt), Worst, Worst at
   :widths: 20 16 16 20

   100 kHz, -51.9 dB, -45.5 dB, ss_hot
   1 MHz, -49.5 dB, -44.1 dB, ss_hot

Output swing and input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output range is the band of OUT around mid-supply over which the small-signal gain stays
within 1% of its mid-supply value. It is read from the slope of a DC sweep of INP.

.. csv-table::
   :header: Corner, Lowest OUT (V), Highest OUT (V)
   :widths: 20 20 20

   tt, 0.341, 0.787
   ss_cold, 0.321, 0.758
   ss_hot, 0.370, 0.708
   ss_hot_lowrc, 0.360, 0.728
   ff_cold_highrc, 0.331, 0.847

The band is narrowest at ss_hot, 0.37 V to 0.71 V. Outside it the gain falls off gradually
as the output follower's devices leave saturation, so a larger swing costs linearity before
it clips. Keep the signal at OUT within this band for a gain error of 1%. At 14 dB and ss_hot,
where VREF is 0.57 V, the band allows about 28 mV of input above VREF and 40 mV below it.

INP can range from 0.35 V to VDD - 0.35 V, over which INM follows INP within 0.33 mV with
nominal devices (tracking row, extracted leaves, every corner). The usable input signal is
therefore set by the output band divided by the gain, and not by the input follower, at every
gain from 6 dB up.

Output impedance
~~~~~~~~~~~~~~~~

.. image:: plot_zout.png

The closed-loop output impedance at 14 dB is flat below about 100 kHz and rises by 20 dB a
decade above that, as the loop gain falls, so OUT looks inductive. A load capacitance resonates
with that inductance, which is what bounds the load in the peaking rows (see the bias current
and load range below).

.. csv-table::
   :header: Frequency, Typical (tt), Worst, Worst at
   :widths: 20 16 16 20

   10 kHz, 0.13 Ohm, 0.19 Ohm, ss_hot
   1 MHz, 1.18 Ohm, 1.85 Ohm, ss_hot
   10 MHz, 76 Ohm, 118 Ohm, ss_hot
   30 MHz, 341 Ohm, 456 Ohm, ss_hot_lowrc

Supply current
~~~~~~~~~~~~~~

The supply current at a mid-supply input includes the 10 uA bias current, whose source is fed
from VDD, and the current of the 14 dB feedback network.

.. csv-table::
   :header: Corner, Supply current (uA), Power (mW)
   :widths: 24 20 20

   tt, 446, 0.536
   ss_cold, 410, 0.467
   ss_hot, 445, 0.507
   ss_hot_lowrc, 445, 0.507
   ff_cold_highrc, 456, 0.574
   "ff, 1.26 V, 70 C, high R and C", 487, 0.614

Power-on
~~~~~~~~

When the supply, the bias current and the input ramp up together in 1 us from zero, OUT is
within 10 mV of its final value when the ramp ends, at every corner (within 20 ns, the time step
of the bench). It is within 1 mV 1.02 us to 2.95 us after the ramp starts, the longest at
ff_cold_highrc, where the quasi-floating gates take longest to settle. The startup bench
prints both times (``power_on_us``, ``power_on_fine_us``). The QFG settling row then bounds
each gate's distance from VQP 20 us after power-up.

Quasi-floating gates at low frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each quasi-floating gate follows its driven gate through the coupling capacitor above a corner
frequency of 1/(2 pi tau), where tau is the gate's settling time constant. Below that frequency
the resistor holds the gate at VQP. The table gives the time constants fitted to the settling
after power-up and the corner frequencies that follow.

.. csv-table::
   :header: Gate, "tau, tt (us)", "Corner, tt (kHz)", "Lowest corner (kHz)", Worst at
   :widths: 26 14 14 16 20

   GP (input follower and copies), 1.88, 85, 68, ff_cold_highrc
   GPO (output follower), 1.75, 91, 72, ff_cold_highrc

Above the corner each class-AB pair works in class AB. A signal that drives the NMOS harder
also turns the PMOS down, and the other way round, so the pair can source and sink more than
its quiescent current. Below the corner the PMOS of each pair stays at its quiescent
current, so the pair works in class A. It can sink more than its quiescent current but
source no more than it. At OUT that limit is the output PMOS's quiescent current, about
100 uA by design (``cells/cfoa_ofol.sp``), so a slow signal must not ask OUT to source more
into its load. The 14 dB network alone draws up to about 25 uA at the ends of the output band. The
pair at X passes only the loop's error current at low frequency, so its limit does not bind. A
step or burst moves the gates away from VQP through the coupling capacitors, and they return
with the time constants above (see recovery after clipping).

Recovery after clipping
~~~~~~~~~~~~~~~~~~~~~~~

INP is stepped by 0.25 V from mid-supply for 2 us, which drives OUT into a rail, and returns
to mid-supply with a 10 ns edge. OUT is back within 10 mV of its idle value quickly, but the
quasi-floating gates, which the clipping pulled away from VQP, return through their resistors.

.. csv-table::
   :header: Figure, Typical (tt), Worst, Worst at
   :widths: 40 14 14 20

   "OUT within 10 mV, released from the high rail", 104 ns, 215 ns, ss_hot_lowrc
   "OUT within 10 mV, released from the low rail", 87 ns, 103 ns, ss_cold
   "GP within 1 mV of VQP, high rail", 6.2 us, 7.1 us, ss_hot
   "GPO within 1 mV of VQP, high rail", 7.6 us, 8.9 us, ss_cold
   "GP within 1 mV of VQP, low rail", 5.2 us, 6.2 us, ss_hot
   "GPO within 1 mV of VQP, low rail", 6.6 us, 7.9 us, ff_cold_highrc

OUT stays within 10 mV of its idle value while the gates return, because the loop holds it.
Until they are back, the class-AB pairs run slightly away from their quiescent currents.

Bias current and load range
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The peaking rows hold the largest of the closed-loop, V(INM)/V(INP) and V(OUT)/V(Z) peaking
to 1 dB. The characterisation repeats that bench on the extracted leaves at every corner and
at 6, 10, 14 and 20 dB.

.. csv-table::
   :header: Setting, Largest peaking, At
   :widths: 30 16 30

   "IBIAS 9.25 uA, 2 pF", 0.97 dB, "ss_hot_lowrc, 6 dB"
   "IBIAS 12 uA, 2 pF", 0.85 dB, "ss_cold, 6 dB"
   "IBIAS 10 uA, 2.5 pF", 0.97 dB, "ss_hot_lowrc, 6 dB"

Every peaking row holds at both ends of an IBIAS range of 9.25 uA to 12 uA at 2 pF, and with
2.5 pF at 10 uA. Only those settings were run at every corner and gain. The low end and the
load are set by the 6 dB connection at ss_hot_lowrc, where the peaking falls steadily as IBIAS
rises (1.05 dB at 9 uA, 0.90 dB at 9.5 uA) and rises with the load (1.10 dB at 2.75 pF). Those
figures come from runs at that corner and gain alone, on the extracted leaves
(``signoff sim signoff/cfoa.toml closed_loop --corner ss_hot_lowrc --at gain_db=6 --at
ibias_ua=9,9.25,9.5`` and the same with ``--at cload_pf=2.25,2.5,2.75``). The high end is set
at ss_cold. From
10 dB up, IBIAS at 8 and 12 uA and a 3 pF load hold 1 dB at every corner (leaf run). With
IBIAS at 8 uA or with 3 pF, the 6 dB connection peaks by up to 1.45 dB and 1.29 dB (the
project rows above).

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

The IP is specified for gains of 6 to 20 dB. Below 6 dB the loop peaks more, because the loop
crosses over where the transimpedance equals R_F + G Z_INM, which falls with G and so moves the
crossover up towards the followers' poles. The table gives
the worst closed-loop peaking over the five corners (extracted leaves, ``make records``,
``doc/records.rst``). At 0 dB R_G is left out and R_F alone closes the loop.

.. csv-table::
   :header: Gain (dB), "Peaking, tt (dB)", "Peaking, worst (dB)", "Bandwidth, worst (MHz)"
   :widths: 14 18 18 20

   0, 3.34, "4.82 (ss_hot_lowrc)", "116 (ss_hot)"
   2, 2.03, "2.78 (ss_hot_lowrc)", "102 (ss_hot)"
   4, 0.91, "1.61 (ss_hot_lowrc)", "40.9 (ss_hot)"
   6, 0.20, "0.78 (ss_hot_lowrc)", "31.3 (ss_hot)"

No row holds the peaking below 6 dB, so simulate your own connection with the extracted
netlist from ``make views`` before you use one. At 26 dB the bandwidth falls to 8.5 MHz at
ss_hot (same records).

Views
-----

``make views`` writes the views of the core into ``build/views`` from source:

.. csv-table::
   :header: File, Contents
   :widths: 24 60

   ``cfoa.gds``, "The drawn core, cell ``cfoa``, as ``make layout`` draws it"
   ``cfoa.lef``, "LEF abstract, written from the GDS by ``layout/cfoa_lef.py``"
   ``cfoa.spice``, "Extracted netlist with wire resistance, from ``signoff extract signoff/cfoa_core.toml cfoa``"

The LEF is a CLASS BLOCK macro of 153.72 um x 101.89 um with ORIGIN 0 2.81, so its coordinates
are those of the GDS. Each pin is the metal under its port's label, and every other piece of
metal from li1 to met4 is an OBS shape as drawn. The core of ``signoff run
signoff/cfoa_core.toml`` checks the LEF against the layout for size, pins on their own net's
metal and metal covered by a PIN or OBS. The quasi-floating gates are high-impedance nodes, so
keep signal routing off the core and place a routing blockage over it.

.. csv-table::
   :header: Pin, Layer, Use
   :widths: 12 22 20

   PD, met4 at the left edge, "INPUT, SIGNAL"
   IBIAS, met4 at the left edge, "INPUT, SIGNAL"
   INP, met4 at the left edge, "INPUT, SIGNAL"
   INM, met3 at the bottom edge, "INOUT, SIGNAL"
   OUT, met3 at the bottom edge, "OUTPUT, SIGNAL"
   VDD, "met1 and met2 rail along the top", "INOUT, POWER"
   VSS, "met1 and met2 rail along the bottom", "INOUT, GROUND"

Two hand-written views are committed. ``views/cfoa.sym`` is an xschem symbol whose pins netlist
in the order of ``cells/cfoa.sp`` (INP INM OUT IBIAS PD VDD VSS), and ``views/cfoa.sv`` is a
SystemVerilog stub with the same ports and no behaviour, for a digital top that places the
core. ``make test`` reads the stub with ``iverilog -g2012`` and ``verilator --lint-only`` and
netlists a test schematic that places the symbol to check its port order.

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
  rail strip, the device, the shared drain strip and the cascode. The NMOS array has an island
  and a tap column for each block, so that pair and copies see the same rail strips.
- The input pairs are common-centroid arrays.
- Every diffusion island ends in a dummy in the same diffusion, whose gate and both strips are
  on the net of the island end, so that a native dummy cannot conduct. The hold delay's 8 um
  long current source and MOS capacitor, which match nothing, have none.
- Gates are contacted on the same side of every pair, and every bus of an array runs the whole
  row. The paired nets' wiring capacitances agree within 2.7% (``python3 layout/net_caps.py``
  on the core run's extraction, as in ``doc/design_review.rst``, "Review of the drawn core").
- Every array sits in a tap ring strapped in metal 1 with a contact every micron, with tap bars
  between rows. The PMOS arrays sit in n-well rings, and the class-AB PMOS arrays inside p+
  guard rings as well.
- Each QFG resistor is a serpentine of equal segments with a dummy segment at each side.
- Every capacitor is a MIM capacitor, and C_Z lies over the class-AB PMOS array.

Fingers keep the width bin of their schematic device, because the kit's models are binned by
finger width and a narrow finger carries a different current density. In ``signoff run
signoff/cfoa_core.toml`` DRC in KLayout and Magic reports no violation. Density and antenna
rules were not run, because no cell is marked for density. LVS matches 75 devices and 7 ports,
and the extraction with wire resistance holds 2472 fF and 12959 resistors of
wiring. The IR drop rows of the table above give the largest drop from the pins to any device.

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
