Records
=======

These records hold the long runs of coqfoa that CI does not make: bandwidth and peaking over
the whole gain range at every corner, the noise spectrum, and the output offset of mismatch
runs split into its two causes. Every figure is simulated by ``signoff sim`` on the extracted
leaves, which are the drawn leaves extracted by Magic under the schematic top that holds R_F
and R_S. The runs are defined in ``benches/records.toml``, which CI never reads.

You can make them again with ``make records``, which took 9.4 minutes on three cores.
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
     - 115.4
     - 133.7
     - 118.6
     - 118.0
     - 106.7
     - 106.7 (ff_cold_highrc)
   * - 2
     - 103.7
     - 123.2
     - 107.3
     - 108.7
     - 91.9
     - 91.9 (ff_cold_highrc)
   * - 4
     - 86.9
     - 104.1
     - 43.4
     - 97.9
     - 71.6
     - 43.4 (ss_hot)
   * - 6
     - 63.2
     - 37.2
     - 32.4
     - 83.3
     - 51.9
     - 32.4 (ss_hot)
   * - 8
     - 44.9
     - 28.3
     - 25.7
     - 59.2
     - 36.9
     - 25.7 (ss_hot)
   * - 10
     - 34.2
     - 22.7
     - 21.2
     - 43.5
     - 26.8
     - 21.2 (ss_hot)
   * - 12
     - 27.7
     - 19.2
     - 18.3
     - 35.5
     - 21.2
     - 18.3 (ss_hot)
   * - 14
     - 23.6
     - 16.8
     - 16.2
     - 30.3
     - 18.0
     - 16.2 (ss_hot)
   * - 16
     - 20.8
     - 15.1
     - 14.6
     - 26.6
     - 15.9
     - 14.6 (ss_hot)
   * - 18
     - 18.6
     - 13.7
     - 13.3
     - 23.7
     - 14.3
     - 13.3 (ss_hot)
   * - 20
     - 16.6
     - 12.4
     - 12.0
     - 21.1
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
     - 9.7
     - 16.6
     - 10.2
     - 9.7 (ss_hot)
   * - 26
     - 11.5
     - 8.8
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
     - 3.989
     - 3.022
     - 2.996
     - 5.878
     - 3.793
     - 5.878 (ss_hot_lowrc)
   * - 2
     - 2.551
     - 1.758
     - 1.783
     - 3.516
     - 2.293
     - 3.516 (ss_hot_lowrc)
   * - 4
     - 1.231
     - 0.685
     - 0.759
     - 1.729
     - 0.901
     - 1.729 (ss_hot_lowrc)
   * - 6
     - 0.302
     - 0.062
     - 0.136
     - 0.830
     - 0.021
     - 0.830 (ss_hot_lowrc)
   * - 8
     - 0.000
     - 0.000
     - 0.000
     - 0.299
     - 0.000
     - 0.299 (ss_hot_lowrc)
   * - 10
     - 0.000
     - 0.000
     - 0.000
     - 0.076
     - 0.000
     - 0.076 (ss_hot_lowrc)
   * - 12
     - 0.000
     - 0.000
     - 0.000
     - 0.020
     - 0.000
     - 0.020 (ss_hot_lowrc)
   * - 14
     - 0.000
     - 0.000
     - 0.000
     - 0.013
     - 0.000
     - 0.013 (ss_hot_lowrc)
   * - 16
     - 0.000
     - 0.000
     - 0.000
     - 0.017
     - 0.000
     - 0.017 (ss_hot_lowrc)
   * - 18
     - 0.000
     - 0.000
     - 0.000
     - 0.026
     - 0.000
     - 0.026 (ss_hot_lowrc)
   * - 20
     - 0.000
     - 0.000
     - 0.000
     - 0.034
     - 0.000
     - 0.034 (ss_hot_lowrc)
   * - 22
     - 0.000
     - 0.000
     - 0.000
     - 0.035
     - 0.000
     - 0.035 (ss_hot_lowrc)
   * - 24
     - 0.000
     - 0.000
     - 0.000
     - 0.026
     - 0.000
     - 0.026 (ss_hot_lowrc)
   * - 26
     - 0.000
     - 0.000
     - 0.000
     - 0.012
     - 0.000
     - 0.012 (ss_hot_lowrc)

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
     - 76.7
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
     - 44.2
     - 56.3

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
     - -3.6
     - 14.8
     - 7.2
     - 13.6
     - -0.09
     - 0.06
   * - 6
     - ss_hot
     - 30 of 30
     - -3.9
     - 16.2
     - 7.3
     - 15.0
     - -0.07
     - 0.06
   * - 20
     - tt
     - 30 of 30
     - -8.2
     - 37.2
     - 36.1
     - 13.6
     - -0.11
     - 1.83
   * - 20
     - ss_hot
     - 30 of 30
     - -8.9
     - 38.4
     - 36.5
     - 15.0
     - -0.10
     - 2.13

Failed runs and missed limits
-----------------------------

Every run passed, and every figure that the specification bounds is within its limit.
