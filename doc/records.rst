Records
=======

These records hold the long runs of coqfoa that CI does not make: bandwidth and peaking over
the whole gain range at every corner, the noise spectrum, and the output offset of mismatch
runs split into its two causes. Every figure is simulated by ``signoff sim`` on the extracted
leaves, which are the drawn leaves extracted by Magic under the schematic top that holds R_F
and R_S. The runs are defined in ``benches/records.toml``, which CI never reads.

You can make them again with ``make records``, which took 1.3 minutes on three cores.
The file is written by ``doc/records.py``, so edit the script and not the file.

Bandwidth and peaking
---------------------

The closed loop drives 2 pF from a 1 kOhm source at every gain, with R_G solved from the kit
model as the gain network in the benches does. At 0 dB that length is infinite, so the
unity_loop bench leaves R_G out and R_F alone closes the loop. The worst column takes the lowest
bandwidth and the highest peaking over the corners. The specification bounds the peaking
from 6 to 20 dB of gain (at most 1 dB) and the bandwidth at 14 dB (at least 15 MHz).
Note that ``signoff sim`` judges its rows at every gain of the sweep, so it reports misses
at gains outside those ranges. Those are not limits, and only the ranges above are judged
here.

The table was made on the extracted leaves by::

   signoff sim benches/records.toml closed_loop --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc --at gain_db=2,4,6,8,10,12,14,16,18,20,22,24,26 -j 3
   signoff sim benches/records.toml unity_loop --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc -j 3

.. list-table:: Closed-loop -3 dB bandwidth (MHz), extracted leaves
   :header-rows: 1

   * - Gain (dB)
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - 0
     - 87.6
     - 73.2
     - 59.1
     - 96.5
     - 79.3
     - 59.1 (ss_hot)
   * - 2
     - 74.3
     - 55.8
     - 47.0
     - 84.2
     - 66.1
     - 47.0 (ss_hot)
   * - 4
     - 60.1
     - 41.6
     - 36.9
     - 70.5
     - 51.3
     - 36.9 (ss_hot)
   * - 6
     - 47.8
     - 32.0
     - 29.7
     - 58.6
     - 38.1
     - 29.7 (ss_hot)
   * - 8
     - 38.5
     - 25.9
     - 24.8
     - 49.4
     - 28.7
     - 24.8 (ss_hot)
   * - 10
     - 32.2
     - 22.1
     - 21.5
     - 42.8
     - 23.4
     - 21.5 (ss_hot)
   * - 12
     - 28.0
     - 19.6
     - 19.3
     - 37.9
     - 20.3
     - 19.3 (ss_hot)
   * - 14
     - 25.0
     - 17.7
     - 17.5
     - 34.0
     - 18.2
     - 17.5 (ss_hot)
   * - 16
     - 22.5
     - 16.2
     - 16.1
     - 30.7
     - 16.5
     - 16.1 (ss_hot)
   * - 18
     - 20.3
     - 14.8
     - 14.7
     - 27.7
     - 15.0
     - 14.7 (ss_hot)
   * - 20
     - 18.3
     - 13.4
     - 13.3
     - 24.8
     - 13.5
     - 13.3 (ss_hot)
   * - 22
     - 16.2
     - 12.0
     - 12.0
     - 22.1
     - 12.1
     - 12.0 (ss_hot)
   * - 24
     - 14.3
     - 10.6
     - 10.6
     - 19.4
     - 10.6
     - 10.6 (ss_hot)
   * - 26
     - 12.3
     - 9.3
     - 9.3
     - 16.9
     - 9.3
     - 9.3 (ss_hot)

.. list-table:: Closed-loop peaking (dB), extracted leaves
   :header-rows: 1

   * - Gain (dB)
     - tt
     - ss_cold
     - ss_hot
     - ss_hot_lowrc
     - ff_cold_highrc
     - Worst
   * - 0
     - 2.460
     - 1.656
     - 1.786
     - 3.191
     - 1.959
     - 3.191 (ss_hot_lowrc)
   * - 2
     - 1.260
     - 0.640
     - 0.809
     - 2.068
     - 0.722
     - 2.068 (ss_hot_lowrc)
   * - 4
     - 0.310
     - 0.019
     - 0.142
     - 1.126
     - 0.002
     - 1.126 (ss_hot_lowrc)
   * - 6
     - 0.001
     - 0.001
     - 0.001
     - 0.522
     - 0.002
     - 0.522 (ss_hot_lowrc)
   * - 8
     - 0.001
     - 0.001
     - 0.001
     - 0.203
     - 0.002
     - 0.203 (ss_hot_lowrc)
   * - 10
     - 0.002
     - 0.001
     - 0.001
     - 0.066
     - 0.002
     - 0.066 (ss_hot_lowrc)
   * - 12
     - 0.002
     - 0.002
     - 0.001
     - 0.018
     - 0.002
     - 0.018 (ss_hot_lowrc)
   * - 14
     - 0.002
     - 0.002
     - 0.002
     - 0.002
     - 0.003
     - 0.003 (ff_cold_highrc)
   * - 16
     - 0.002
     - 0.002
     - 0.002
     - 0.001
     - 0.003
     - 0.003 (ff_cold_highrc)
   * - 18
     - 0.002
     - 0.002
     - 0.002
     - 0.001
     - 0.003
     - 0.003 (ff_cold_highrc)
   * - 20
     - 0.002
     - 0.002
     - 0.002
     - 0.001
     - 0.003
     - 0.003 (ff_cold_highrc)
   * - 22
     - 0.002
     - 0.002
     - 0.002
     - 0.001
     - 0.004
     - 0.004 (ff_cold_highrc)
   * - 24
     - 0.003
     - 0.003
     - 0.002
     - 0.002
     - 0.004
     - 0.004 (ff_cold_highrc)
   * - 26
     - 0.003
     - 0.003
     - 0.003
     - 0.002
     - 0.004
     - 0.004 (ff_cold_highrc)

Noise
-----

The output noise of the 14 dB connection is referred to the source ahead of the 1 kOhm
resistor, so that resistor's own 4 nV/rtHz is included. The stretch goal of 25 nV/rtHz at 1 MHz is unmet,
with 32.2 nV/rtHz at ss_hot.

The table was made on the extracted leaves by::

   signoff sim benches/records.toml noise_spectrum --corner tt,ss_hot -j 3

.. list-table:: Input-referred noise (nV/rtHz), 14 dB, extracted leaves
   :header-rows: 1

   * - Frequency (Hz)
     - tt
     - ss_hot
   * - 10 kHz
     - 89.6
     - 98.1
   * - 100 kHz
     - 37.4
     - 42.0
   * - 1 MHz
     - 27.5
     - 32.2
   * - 10 MHz
     - 26.6
     - 31.4
   * - 100 MHz
     - 44.4
     - 62.2

Output offset
-------------

The output offset is OUT less its ideal value VREF + G (INP - VREF), at a mid-supply input.
It splits into the input offset times the gain and R_F times the bias current of INM, as
G vos - R_F ib, where ib is the current that INM sources into the gain network. G is the
set gain, and R_F is read from a replica of it at each corner. The two parts are correlated,
partly because ib flows through R_S and so enters vos, and their sigmas do not add in
quadrature. The correlation column is that of G vos with -R_F ib, the two terms as they add.
Every sigma is the sample standard deviation over the runs that passed.

The residual is the largest amount by which a sample's output offset differs from
G vos - R_F ib. It is V(INM) - VREF times the amount by which the mismatch of R_G and of
the R_F replica moves R_F/R_G away from G - 1, so it is largest at 20 dB, where R_G is short.

The table was made on the extracted leaves by::

   signoff sim benches/records.toml offset_split --corner tt,ss_hot --at gain_db=6,20 --samples 30 -j 3

.. list-table:: Output offset over 30 mismatch samples (mV), extracted leaves
   :header-rows: 1

   * - Gain (dB)
     - Corner
     - Runs
     - Mean
     - Sigma
     - Sigma of G vos
     - Sigma of R_F ib
     - Correlation
     - Residual
   * - 6
     - tt
     - 30 of 30
     - -23.9
     - 17.5
     - 6.2
     - 13.4
     - 0.51
     - 0.04
   * - 6
     - ss_hot
     - 30 of 30
     - -20.0
     - 18.7
     - 6.4
     - 14.5
     - 0.53
     - 0.04
   * - 20
     - tt
     - 30 of 30
     - -33.6
     - 39.4
     - 31.1
     - 13.3
     - 0.49
     - 1.79
   * - 20
     - ss_hot
     - 30 of 30
     - -28.0
     - 41.2
     - 31.8
     - 14.3
     - 0.51
     - 1.97

Failed runs and missed limits
-----------------------------

Every run passed, and every figure that the specification bounds is within its limit.
