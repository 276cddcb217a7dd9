Records
=======

These records hold the long runs of coqfoa that CI does not make: bandwidth and peaking over
the whole gain range at every corner, the noise spectrum, and the output offset of mismatch
runs split into its two causes. Every figure is simulated by ``signoff sim`` on the extracted
leaves, which are the drawn leaves extracted by Magic under the schematic top that holds R_F
and R_S. The runs are defined in ``benches/records.toml``, which CI never reads.

You can make them again with ``make records``, which took 13.2 minutes on three cores.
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
     - 125.7
     - 135.1
     - 116.3
     - 117.3
     - 128.6
     - 116.3 (ss_hot)
   * - 2
     - 114.0
     - 124.2
     - 102.3
     - 107.4
     - 113.4
     - 102.3 (ss_hot)
   * - 4
     - 96.6
     - 48.4
     - 40.9
     - 95.2
     - 68.7
     - 40.9 (ss_hot)
   * - 6
     - 53.0
     - 34.6
     - 31.3
     - 76.6
     - 39.2
     - 31.3 (ss_hot)
   * - 8
     - 37.2
     - 26.8
     - 25.1
     - 53.0
     - 28.2
     - 25.1 (ss_hot)
   * - 10
     - 29.4
     - 21.8
     - 20.9
     - 41.0
     - 22.2
     - 20.9 (ss_hot)
   * - 12
     - 24.8
     - 18.6
     - 18.0
     - 34.1
     - 18.7
     - 18.0 (ss_hot)
   * - 14
     - 21.8
     - 16.4
     - 16.0
     - 29.5
     - 16.5
     - 16.0 (ss_hot)
   * - 16
     - 19.5
     - 14.8
     - 14.5
     - 26.1
     - 14.9
     - 14.5 (ss_hot)
   * - 18
     - 17.7
     - 13.5
     - 13.2
     - 23.3
     - 13.5
     - 13.2 (ss_hot)
   * - 20
     - 16.0
     - 12.2
     - 12.0
     - 20.8
     - 12.3
     - 12.0 (ss_hot)
   * - 22
     - 14.4
     - 11.0
     - 10.8
     - 18.5
     - 11.1
     - 10.8 (ss_hot)
   * - 24
     - 12.8
     - 9.9
     - 9.6
     - 16.4
     - 9.9
     - 9.6 (ss_hot)
   * - 26
     - 11.2
     - 8.7
     - 8.5
     - 14.4
     - 8.7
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
     - 3.338
     - 2.900
     - 2.954
     - 4.824
     - 3.043
     - 4.824 (ss_hot_lowrc)
   * - 2
     - 2.028
     - 1.667
     - 1.756
     - 2.776
     - 1.701
     - 2.776 (ss_hot_lowrc)
   * - 4
     - 0.906
     - 0.640
     - 0.752
     - 1.607
     - 0.575
     - 1.607 (ss_hot_lowrc)
   * - 6
     - 0.198
     - 0.061
     - 0.141
     - 0.779
     - 0.011
     - 0.779 (ss_hot_lowrc)
   * - 8
     - 0.000
     - 0.000
     - 0.000
     - 0.292
     - 0.000
     - 0.292 (ss_hot_lowrc)
   * - 10
     - 0.000
     - 0.000
     - 0.000
     - 0.085
     - 0.000
     - 0.085 (ss_hot_lowrc)
   * - 12
     - 0.000
     - 0.000
     - 0.000
     - 0.028
     - 0.000
     - 0.028 (ss_hot_lowrc)
   * - 14
     - 0.000
     - 0.000
     - 0.000
     - 0.018
     - 0.000
     - 0.018 (ss_hot_lowrc)
   * - 16
     - 0.000
     - 0.000
     - 0.000
     - 0.023
     - 0.000
     - 0.023 (ss_hot_lowrc)
   * - 18
     - 0.000
     - 0.000
     - 0.000
     - 0.031
     - 0.000
     - 0.031 (ss_hot_lowrc)
   * - 20
     - 0.000
     - 0.000
     - 0.000
     - 0.039
     - 0.000
     - 0.039 (ss_hot_lowrc)
   * - 22
     - 0.000
     - 0.000
     - 0.000
     - 0.039
     - 0.000
     - 0.039 (ss_hot_lowrc)
   * - 24
     - 0.000
     - 0.000
     - 0.000
     - 0.029
     - 0.000
     - 0.029 (ss_hot_lowrc)
   * - 26
     - 0.000
     - 0.000
     - 0.000
     - 0.013
     - 0.000
     - 0.013 (ss_hot_lowrc)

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
     - 26.0
     - 30.9
   * - 100 MHz
     - 39.1
     - 49.8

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
     - 1.4
     - 18.1
     - 7.4
     - 14.2
     - 0.33
     - 0.06
   * - 6
     - ss_hot
     - 30 of 30
     - 1.6
     - 19.6
     - 7.5
     - 15.7
     - 0.35
     - 0.06
   * - 20
     - tt
     - 30 of 30
     - 2.4
     - 43.4
     - 36.8
     - 14.1
     - 0.31
     - 2.02
   * - 20
     - ss_hot
     - 30 of 30
     - 2.4
     - 45.2
     - 37.4
     - 15.6
     - 0.33
     - 2.33

Failed runs and missed limits
-----------------------------

Every run passed, and every figure that the specification bounds is within its limit.
