Records
=======

These records hold the long runs of coqfoa that CI does not make: bandwidth and peaking over
the whole gain range at every corner, the noise spectrum, and the output offset of mismatch
runs split into its two causes. Every figure is simulated by ``signoff sim`` on the extracted
leaves, which are the drawn leaves extracted by Magic under the schematic top that holds R_F
and R_S. The runs are defined in ``benches/records.toml``, which CI never reads.

You can make them again with ``make records``, which took 10.6 minutes on three cores.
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
     - 116.2
     - 134.7
     - 119.5
     - 118.9
     - 107.2
     - 107.2 (ff_cold_highrc)
   * - 2
     - 104.2
     - 124.2
     - 108.2
     - 109.5
     - 92.0
     - 92.0 (ff_cold_highrc)
   * - 4
     - 86.8
     - 104.9
     - 42.6
     - 98.5
     - 70.9
     - 42.6 (ss_hot)
   * - 6
     - 62.0
     - 36.6
     - 32.1
     - 83.3
     - 51.1
     - 32.1 (ss_hot)
   * - 8
     - 44.1
     - 28.0
     - 25.5
     - 57.9
     - 36.3
     - 25.5 (ss_hot)
   * - 10
     - 33.7
     - 22.5
     - 21.1
     - 42.8
     - 26.5
     - 21.1 (ss_hot)
   * - 12
     - 27.4
     - 19.0
     - 18.1
     - 35.0
     - 21.1
     - 18.1 (ss_hot)
   * - 14
     - 23.4
     - 16.7
     - 16.1
     - 30.1
     - 17.9
     - 16.1 (ss_hot)
   * - 16
     - 20.7
     - 15.0
     - 14.5
     - 26.4
     - 15.9
     - 14.5 (ss_hot)
   * - 18
     - 18.5
     - 13.6
     - 13.2
     - 23.5
     - 14.2
     - 13.2 (ss_hot)
   * - 20
     - 16.6
     - 12.3
     - 12.0
     - 21.0
     - 12.8
     - 12.0 (ss_hot)
   * - 22
     - 14.8
     - 11.1
     - 10.8
     - 18.7
     - 11.5
     - 10.8 (ss_hot)
   * - 24
     - 13.1
     - 9.9
     - 9.6
     - 16.5
     - 10.2
     - 9.6 (ss_hot)
   * - 26
     - 11.4
     - 8.7
     - 8.5
     - 14.5
     - 8.9
     - 8.5 (ss_hot)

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
     - 3.921
     - 2.995
     - 2.970
     - 5.727
     - 3.748
     - 5.727 (ss_hot_lowrc)
   * - 2
     - 2.496
     - 1.736
     - 1.762
     - 3.358
     - 2.256
     - 3.358 (ss_hot_lowrc)
   * - 4
     - 1.196
     - 0.670
     - 0.744
     - 1.665
     - 0.876
     - 1.665 (ss_hot_lowrc)
   * - 6
     - 0.284
     - 0.057
     - 0.130
     - 0.790
     - 0.017
     - 0.790 (ss_hot_lowrc)
   * - 8
     - 0.000
     - 0.000
     - 0.000
     - 0.277
     - 0.000
     - 0.277 (ss_hot_lowrc)
   * - 10
     - 0.000
     - 0.000
     - 0.000
     - 0.067
     - 0.000
     - 0.067 (ss_hot_lowrc)
   * - 12
     - 0.000
     - 0.000
     - 0.000
     - 0.016
     - 0.000
     - 0.016 (ss_hot_lowrc)
   * - 14
     - 0.000
     - 0.000
     - 0.000
     - 0.010
     - 0.000
     - 0.010 (ss_hot_lowrc)
   * - 16
     - 0.000
     - 0.000
     - 0.000
     - 0.014
     - 0.000
     - 0.014 (ss_hot_lowrc)
   * - 18
     - 0.000
     - 0.000
     - 0.000
     - 0.022
     - 0.000
     - 0.022 (ss_hot_lowrc)
   * - 20
     - 0.000
     - 0.000
     - 0.000
     - 0.030
     - 0.000
     - 0.030 (ss_hot_lowrc)
   * - 22
     - 0.000
     - 0.000
     - 0.000
     - 0.030
     - 0.000
     - 0.030 (ss_hot_lowrc)
   * - 24
     - 0.000
     - 0.000
     - 0.000
     - 0.023
     - 0.000
     - 0.023 (ss_hot_lowrc)
   * - 26
     - 0.000
     - 0.000
     - 0.000
     - 0.010
     - 0.000
     - 0.010 (ss_hot_lowrc)

Noise
-----

The output noise of the 14 dB connection is referred to the source ahead of the 1 kOhm
resistor, so that resistor's own 4 nV/rtHz is included. The stretch goal of 25 nV/rtHz at 1 MHz is unmet,
with 31.6 nV/rtHz at ss_hot.

The table was made on the extracted leaves by::

   signoff sim benches/records.toml noise_spectrum --corner tt,ss_hot -j 3

.. list-table:: Input-referred noise (nV/rtHz), 14 dB, extracted leaves
   :header-rows: 1

   * - Frequency (Hz)
     - tt
     - ss_hot
   * - 10 kHz
     - 76.6
     - 83.4
   * - 100 kHz
     - 34.1
     - 38.8
   * - 1 MHz
     - 26.8
     - 31.6
   * - 10 MHz
     - 26.1
     - 31.1
   * - 100 MHz
     - 43.9
     - 55.8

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
     - -4.0
     - 17.4
     - 6.5
     - 15.9
     - 0.03
     - 0.05
   * - 6
     - ss_hot
     - 30 of 30
     - -4.4
     - 18.9
     - 6.7
     - 17.5
     - 0.04
     - 0.05
   * - 20
     - tt
     - 30 of 30
     - -12.4
     - 36.5
     - 32.6
     - 15.9
     - 0.02
     - 1.94
   * - 20
     - ss_hot
     - 30 of 30
     - -13.5
     - 38.0
     - 33.2
     - 17.4
     - 0.03
     - 1.72

Failed runs and missed limits
-----------------------------

Every run passed, and every figure that the specification bounds is within its limit.
