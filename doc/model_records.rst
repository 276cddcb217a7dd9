Model records
=============

These records come from the Python model, fitted at each corner to the extracted leaves by
``signoff sim signoff/cfoa.toml model --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc --out build/records/model -j 3``, and were written by ``model/model_records.py`` (``make records``, outside CI).

Bandwidth and peaking against gain
----------------------------------

R_G at each gain is the one that the model's gain network gives, with the corner's R_G/R_F error
taken from the 14 dB network (0 dB has no R_G).

Bandwidth (MHz)

=========  ====  =======  ======  ============  ==============
Gain (dB)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
=========  ====  =======  ======  ============  ==============
0          72.8  58.1     50.5    75.1          69.1
2          63.8  48.5     42.7    67.3          59.1
4          54.6  39.5     35.6    59.7          48.3
6          45.7  31.8     29.6    52.7          37.5
8          38.1  26.3     25.1    46.6          29.0
10         32.4  22.6     22.0    41.5          24.0
12         28.4  20.1     19.8    37.4          20.9
14         25.5  18.2     18.0    33.9          18.8
16         23.1  16.7     16.5    30.9          17.1
18         20.9  15.2     15.1    28.0          15.5
20         18.8  13.8     13.7    25.3          14.0
22         16.7  12.4     12.4    22.6          12.5
24         14.7  11.0     11.0    20.0          11.0
26         12.7  9.6      9.6     17.4          9.6
=========  ====  =======  ======  ============  ==============

Peaking (dB)

=========  ====  =======  ======  ============  ==============
Gain (dB)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
=========  ====  =======  ======  ============  ==============
0          2.54  1.72     1.84    3.30          1.99
2          1.29  0.65     0.81    2.16          0.71
4          0.38  0.05     0.16    1.26          0.00
6          0.00  0.00     0.00    0.64          0.00
8          0.00  0.00     0.00    0.29          0.00
10         0.00  0.00     0.00    0.12          0.00
12         0.00  0.00     0.00    0.05          0.00
14         0.00  0.00     0.00    0.02          0.00
16         0.00  0.00     0.00    0.01          0.00
18         0.00  0.00     0.00    0.00          0.00
20         0.00  0.00     0.00    0.00          0.00
22         0.00  0.00     0.00    0.00          0.00
24         0.00  0.00     0.00    0.00          0.00
26         0.00  0.00     0.00    0.00          0.00
=========  ====  =======  ======  ============  ==============

Within 6 to 20 dB the model peaks by at most 0.64 dB.

Model against the transistors
-----------------------------

Bandwidth of the model less that of the extracted leaves, in percent of the latter, and the
transistors' peaking in dB beside the model's, from the bandwidth table of ``doc/records.rst``
(``make records``). The model is fitted up to 50 MHz, so it reads low where the closed loop
is faster than that.

=========  ==================  ==================  ==================  ==================  ==================
Gain (dB)  tt                  ss_cold             ss_hot              ss_hot_lowrc        ff_cold_highrc
=========  ==================  ==================  ==================  ==================  ==================
0          -16.8% (2.54/2.46)  -20.6% (1.72/1.66)  -14.5% (1.84/1.79)  -22.2% (3.30/3.19)  -12.8% (1.99/1.96)
2          -14.1% (1.29/1.26)  -13.0% (0.65/0.64)  -9.1% (0.81/0.81)   -20.1% (2.16/2.07)  -10.5% (0.71/0.72)
4          -9.1% (0.38/0.31)   -5.1% (0.05/0.02)   -3.4% (0.16/0.14)   -15.2% (1.26/1.13)  -5.8% (0.00/0.00)
6          -4.4% (0.00/0.00)   -0.6% (0.00/0.00)   -0.2% (0.00/0.00)   -10.0% (0.64/0.52)  -1.7% (0.00/0.00)
8          -1.0% (0.00/0.00)   +1.5% (0.00/0.00)   +1.5% (0.00/0.00)   -5.8% (0.29/0.20)   +1.0% (0.00/0.00)
10         +0.8% (0.00/0.00)   +2.4% (0.00/0.00)   +2.2% (0.00/0.00)   -2.9% (0.12/0.07)   +2.3% (0.00/0.00)
12         +1.6% (0.00/0.00)   +2.8% (0.00/0.00)   +2.5% (0.00/0.00)   -1.2% (0.05/0.02)   +2.9% (0.00/0.00)
14         +2.1% (0.00/0.00)   +3.0% (0.00/0.00)   +2.7% (0.00/0.00)   -0.1% (0.02/0.00)   +3.2% (0.00/0.00)
16         +2.5% (0.00/0.00)   +3.1% (0.00/0.00)   +2.8% (0.00/0.00)   +0.7% (0.01/0.00)   +3.4% (0.00/0.00)
18         +2.7% (0.00/0.00)   +3.1% (0.00/0.00)   +2.9% (0.00/0.00)   +1.4% (0.00/0.00)   +3.5% (0.00/0.00)
20         +2.9% (0.00/0.00)   +3.2% (0.00/0.00)   +3.0% (0.00/0.00)   +1.9% (0.00/0.00)   +3.6% (0.00/0.00)
22         +3.1% (0.00/0.00)   +3.1% (0.00/0.00)   +3.1% (0.00/0.00)   +2.3% (0.00/0.00)   +3.6% (0.00/0.00)
24         +3.2% (0.00/0.00)   +3.0% (0.00/0.00)   +3.2% (0.00/0.00)   +2.7% (0.00/0.00)   +3.7% (0.00/0.00)
26         +3.3% (0.00/0.00)   +2.9% (0.00/0.00)   +3.4% (0.00/0.00)   +2.9% (0.00/0.00)   +3.6% (0.00/0.00)
=========  ==================  ==================  ==================  ==================  ==================

Input-referred noise
--------------------

At 14 dB with the 1 kOhm source of the benches included, in nV/rtHz.

==============  ====  =======  ======  ============  ==============
Frequency (Hz)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
==============  ====  =======  ======  ============  ==============
1e+04           89.8  88.5     97.3    85.3          97.2
3e+04           56.0  55.1     61.6    53.8          60.2
1e+05           37.6  36.9     42.4    36.9          39.8
3e+05           30.4  29.7     35.1    30.4          31.7
1e+06           27.4  26.7     32.2    27.7          28.2
3e+06           26.5  25.8     31.3    27.0          27.2
1e+07           26.3  25.5     31.1    26.8          26.8
3e+07           27.0  26.2     33.5    28.2          26.9
1e+08           69.9  72.0     128.9   77.4          68.9
==============  ====  =======  ======  ============  ==============

Terms of the model
------------------

Bandwidth at 14 dB in MHz with each term of the model taken out in turn. Leaving out the
follower's inductance drops the s^2 G L C_Z term, and leaving out the copied Miller current drops
both Miller terms of the copies.

==============  =====  =========  ======  ======================  ======
Corner          Model  Without L  Change  Without Miller current  Change
==============  =====  =========  ======  ======================  ======
tt              25.49  22.94      -10.0%  22.98                   -9.8%
ss_cold         18.23  16.77      -8.0%   16.54                   -9.3%
ss_hot          18.01  16.48      -8.5%   16.32                   -9.4%
ss_hot_lowrc    33.94  30.95      -8.8%   30.31                   -10.7%
ff_cold_highrc  18.79  17.38      -7.5%   17.27                   -8.1%
==============  =====  =========  ======  ======================  ======
