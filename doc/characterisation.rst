Characterisation
================

These tables hold the figures of coqfoa that an integrator needs beyond the rows of the
specification: supply rejection and output impedance against frequency, output swing,
supply current, power-on time, recovery after clipping, and the bias current and load
over which the peaking rows hold. The core figures are simulated by ``signoff sim`` on the
extracted netlist of the whole drawn core, with wire resistance. The bias and load
figures are simulated on the extracted leaves under the schematic top, like the peaking
rows themselves. The benches are listed in ``benches/characterisation.toml`` and
``benches/margins.toml``, which CI never reads.

You can make them again with ``make characterise``, which took 5.8 minutes on 5 cores.
The file is written by ``doc/characterise.py``, so edit the script and not the file.

Supply rejection
----------------

The gain from a ripple on VDD to OUT is read with the 14 dB connection, INP driven
through 1 kOhm from a quiet mid-supply source and R_G returned to a quiet VREF.
``plot_supply.png`` draws it from 10 kHz to 100 MHz.

.. list-table:: Supply to OUT, 14 dB, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - VDD to OUT at 100 kHz (dB)
     - -51.9
     - -51.9
     - -45.5
     - -53.4
     - -48.0
     - -45.5 (ss_hot)
   * - VDD to OUT at 1 MHz (dB)
     - -49.5
     - -52.6
     - -44.1
     - -45.7
     - -44.2
     - -44.1 (ss_hot)

Output impedance
----------------

A test current is driven into OUT of the 14 dB connection with INP held at mid-supply.
``plot_zout.png`` draws the magnitude from 1 kHz to 100 MHz.

.. list-table:: Closed-loop output impedance, 14 dB, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - 10 kHz (Ohm)
     - 0.127
     - 0.135
     - 0.192
     - 0.146
     - 0.131
     - 0.192 (ss_hot)
   * - 1 MHz (Ohm)
     - 1.18
     - 1.42
     - 1.85
     - 1.18
     - 1.26
     - 1.85 (ss_hot)
   * - 10 MHz (Ohm)
     - 76.1
     - 87.5
     - 118
     - 78.3
     - 75.7
     - 118 (ss_hot)
   * - 30 MHz (Ohm)
     - 341
     - 315
     - 401
     - 456
     - 278
     - 456 (ss_hot_lowrc)

Output swing
------------

INP is swept by 0.1 V either side of mid-supply in 2 mV steps with the 14 dB connection
and 2 pF. The slope of OUT against INP is taken as the gain, and the range is the band of
OUT around mid-supply over which that slope stays within 1% of its value at mid-supply.
The band ended inside the sweep at every corner.

.. list-table:: Output range with the gain within 1%, 14 dB, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - Lowest OUT (V)
     - 0.341
     - 0.321
     - 0.370
     - 0.360
     - 0.331
     - 0.370 (ss_hot)
   * - Highest OUT (V)
     - 0.787
     - 0.758
     - 0.708
     - 0.728
     - 0.847
     - 0.708 (ss_hot)
   * - Mid-range gain (V/V)
     - 4.9736
     - 4.9678
     - 4.9705
     - 4.9797
     - 4.9652
     - 4.9652 (ff_cold_highrc)

Supply current
--------------

The supply current is averaged from 6 us to 10 us at a mid-supply input, with the 14 dB
network. It includes the 10 uA bias current, whose source is fed from VDD. At ff, 1.26 V and
70 C, which no locked corner holds, it is 486.9 uA
(0.614 mW).

.. list-table:: Supply current, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - Supply current (uA)
     - 446.4
     - 409.9
     - 444.5
     - 444.5
     - 455.8
     - 455.8 (ff_cold_highrc)
   * - Power (mW)
     - 0.536
     - 0.467
     - 0.507
     - 0.507
     - 0.574
     - 0.574 (ff_cold_highrc)

Power-on and the QFG corner
---------------------------

The supply, the bias current, VREF and INP ramp together from zero in 1 us. The power-on
time runs from the start of that ramp to the last time OUT leaves a band around its
value at 22 us. Each QFG gate's time constant is fitted to the log of its distance from
VQP between 0.2 mV and 100 mV, from 1.5 us on, and its corner frequency is 1/(2 pi tau).

.. list-table:: Power-on time and QFG time constants, 14 dB, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - OUT within 10 mV (us)
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00 (ss_cold)
   * - OUT within 1 mV (us)
     - 1.07
     - 1.02
     - 1.03
     - 1.04
     - 2.95
     - 2.95 (ff_cold_highrc)
   * - tau of GP (us)
     - 1.88
     - 2.16
     - 2.20
     - 1.06
     - 2.33
     - 2.33 (ff_cold_highrc)
   * - tau of GPO (us)
     - 1.75
     - 2.07
     - 2.19
     - 1.35
     - 2.22
     - 2.22 (ff_cold_highrc)
   * - QFG corner of GP (kHz)
     - 85
     - 74
     - 72
     - 150
     - 68
     - 68 (ff_cold_highrc)
   * - QFG corner of GPO (kHz)
     - 91
     - 77
     - 73
     - 118
     - 72
     - 72 (ff_cold_highrc)

Recovery after clipping
-----------------------

INP steps by 0.25 V above mid-supply for 2 us, which drives OUT into the high rail with
the 14 dB connection, and returns to mid-supply with a 10 ns edge. After 12 us it does the
same below mid-supply. Each time runs from the middle of the returning edge to the last
time the signal leaves its band. OUT is compared with its value at the end of the 12 us
window and each QFG gate with VQP.

.. list-table:: Recovery after clipping, 14 dB, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - OUT within 10 mV, from the high rail (ns)
     - 104
     - 105
     - 80
     - 215
     - 81
     - 215 (ss_hot_lowrc)
   * - OUT within 10 mV, from the low rail (ns)
     - 87
     - 103
     - 77
     - 88
     - 93
     - 103 (ss_cold)
   * - GP within 1 mV, from the high rail (us)
     - 6.22
     - 7.06
     - 7.14
     - 5.69
     - 6.76
     - 7.14 (ss_hot)
   * - GPO within 1 mV, from the high rail (us)
     - 7.57
     - 8.94
     - 8.46
     - 6.32
     - 8.62
     - 8.94 (ss_cold)
   * - GP within 1 mV, from the low rail (us)
     - 5.18
     - 5.87
     - 6.19
     - 4.53
     - 5.78
     - 6.19 (ss_hot)
   * - GPO within 1 mV, from the low rail (us)
     - 6.62
     - 7.58
     - 7.81
     - 5.36
     - 7.93
     - 7.93 (ff_cold_highrc)
   * - Largest gate error at the end of a window (mV)
     - 0.063
     - 0.215
     - 0.180
     - 0.027
     - 0.194
     - 0.215 (ss_cold)

The figures come from::

   signoff sim benches/characterisation.toml supply zout swing clip power power_on --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc --out build/characterise/core -j 5
   signoff sim benches/characterisation.toml power --corner ff_cold_highrc --at temp=70 --out build/characterise/ff_hot -j 5

Bias current and load
---------------------

The peaking rows hold the largest of the closed-loop, V(INM)/V(INP) and V(OUT)/V(Z) peaking
to 1 dB. These runs repeat the row bench at the settings below on the extracted leaves,
at every corner and at 6, 10, 14 and 20 dB. The load is 2 pF unless the setting names
another, and the bias current is 10 uA unless it names another.

- ibias_ua 9.25: every case holds 1 dB.
- ibias_ua 12: every case holds 1 dB.
- cload_pf 2.5: every case holds 1 dB.

The figures come from::

   signoff sim benches/margins.toml margin_loop --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc --at gain_db=6,10,14,20 --at ibias_ua=9.25,12 --out build/characterise/bias -j 5
   signoff sim benches/margins.toml margin_loop --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc --at gain_db=6,10,14,20 --at cload_pf=2.5 --out build/characterise/load -j 5

.. list-table:: Largest peaking (dB), extracted leaves
   :header-rows: 1

   * - Setting
     - Gain (dB)
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - ibias_ua 9.25
     - 6
     - 0.27
     - 0.09
     - 0.18
     - 0.97
     - 0.05
     - 0.97 (ss_hot_lowrc)
   * - ibias_ua 12
     - 6
     - 0.09
     - 0.85
     - 0.08
     - 0.48
     - 0.00
     - 0.85 (ss_cold)
   * - ibias_ua 9.25
     - 10
     - 0.10
     - 0.00
     - 0.00
     - 0.44
     - 0.00
     - 0.44 (ss_hot_lowrc)
   * - ibias_ua 12
     - 10
     - 0.00
     - 0.06
     - 0.00
     - 0.04
     - 0.02
     - 0.06 (ss_cold)
   * - ibias_ua 9.25
     - 14
     - 0.08
     - 0.00
     - 0.00
     - 0.45
     - 0.00
     - 0.45 (ss_hot_lowrc)
   * - ibias_ua 12
     - 14
     - 0.00
     - 0.14
     - 0.00
     - 0.06
     - 0.05
     - 0.14 (ss_cold)
   * - ibias_ua 9.25
     - 20
     - 0.02
     - 0.00
     - 0.00
     - 0.41
     - 0.00
     - 0.41 (ss_hot_lowrc)
   * - ibias_ua 12
     - 20
     - 0.00
     - 0.30
     - 0.00
     - 0.03
     - 0.14
     - 0.30 (ss_cold)
   * - cload_pf 2.5
     - 6
     - 0.23
     - 0.07
     - 0.16
     - 0.97
     - 0.02
     - 0.97 (ss_hot_lowrc)
   * - cload_pf 2.5
     - 10
     - 0.05
     - 0.00
     - 0.00
     - 0.31
     - 0.00
     - 0.31 (ss_hot_lowrc)
   * - cload_pf 2.5
     - 14
     - 0.02
     - 0.00
     - 0.00
     - 0.31
     - 0.00
     - 0.31 (ss_hot_lowrc)
   * - cload_pf 2.5
     - 20
     - 0.00
     - 0.00
     - 0.00
     - 0.26
     - 0.00
     - 0.26 (ss_hot_lowrc)

Failed runs
-----------

Every run passed and printed every figure that these tables read.
