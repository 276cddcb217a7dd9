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
0          86.2  62.9     55.4    86.2          83.7
2          76.3  54.2     47.9    77.1          73.6
4          65.9  45.5     40.4    67.9          62.6
6          55.1  36.9     33.3    58.7          50.6
8          44.4  29.1     27.0    49.9          38.0
10         35.1  23.3     22.2    42.1          27.6
12         28.6  19.6     19.0    35.9          21.6
14         24.4  17.2     16.9    31.3          18.3
16         21.5  15.5     15.2    27.6          16.2
18         19.2  14.0     13.9    24.7          14.6
20         17.2  12.7     12.6    22.0          13.1
22         15.4  11.5     11.4    19.7          11.7
24         13.6  10.2     10.2    17.4          10.4
26         11.9  9.0      9.0     15.3          9.1
=========  ====  =======  ======  ============  ==============

Peaking (dB)

=========  ====  =======  ======  ============  ==============
Gain (dB)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
=========  ====  =======  ======  ============  ==============
0          4.16  2.99     2.99    4.57          3.89
2          2.63  1.63     1.67    3.16          2.29
4          1.29  0.54     0.61    1.94          0.88
6          0.29  0.00     0.03    0.97          0.00
8          0.00  0.00     0.00    0.35          0.00
10         0.00  0.00     0.00    0.08          0.00
12         0.00  0.00     0.00    0.02          0.00
14         0.00  0.00     0.00    0.01          0.00
16         0.00  0.00     0.00    0.02          0.00
18         0.00  0.00     0.00    0.04          0.00
20         0.00  0.00     0.00    0.05          0.00
22         0.00  0.00     0.00    0.05          0.00
24         0.00  0.00     0.00    0.04          0.00
26         0.00  0.00     0.00    0.01          0.00
=========  ====  =======  ======  ============  ==============

Within 6 to 20 dB the model peaks by at most 0.97 dB.

Model against the transistors
-----------------------------

Bandwidth of the model less that of the extracted leaves, in percent of the latter, and the
transistors' peaking in dB beside the model's, from the bandwidth table of ``doc/records.rst``
(``make records``). The model is fitted up to 50 MHz, so it reads low where the closed loop
is faster than that.

=========  ==================  ==================  ==================  ==================  ==================
Gain (dB)  tt                  ss_cold             ss_hot              ss_hot_lowrc        ff_cold_highrc
=========  ==================  ==================  ==================  ==================  ==================
0          -25.3% (4.16/3.99)  -52.9% (2.99/3.02)  -53.3% (2.99/3.00)  -26.9% (4.57/5.88)  -21.6% (3.89/3.79)
2          -26.4% (2.63/2.55)  -56.0% (1.63/1.76)  -55.4% (1.67/1.78)  -29.0% (3.16/3.52)  -20.0% (2.29/2.29)
4          -24.2% (1.29/1.23)  -56.3% (0.54/0.69)  -6.9% (0.61/0.76)   -30.6% (1.94/1.73)  -12.6% (0.88/0.90)
6          -12.7% (0.29/0.30)  -0.7% (0.00/0.06)   +2.7% (0.03/0.14)   -29.6% (0.97/0.83)  -2.6% (0.00/0.02)
8          -1.1% (0.00/0.00)   +2.9% (0.00/0.00)   +5.1% (0.00/0.00)   -15.9% (0.35/0.30)  +3.1% (0.00/0.00)
10         +2.9% (0.00/0.00)   +2.7% (0.00/0.00)   +4.7% (0.00/0.00)   -3.2% (0.08/0.08)   +2.7% (0.00/0.00)
12         +3.2% (0.00/0.00)   +2.2% (0.00/0.00)   +4.2% (0.00/0.00)   +1.3% (0.02/0.02)   +1.7% (0.00/0.00)
14         +3.1% (0.00/0.00)   +2.2% (0.00/0.00)   +4.2% (0.00/0.00)   +3.0% (0.01/0.01)   +1.6% (0.00/0.00)
16         +3.1% (0.00/0.00)   +2.5% (0.00/0.00)   +4.5% (0.00/0.00)   +3.7% (0.02/0.02)   +1.7% (0.00/0.00)
18         +3.3% (0.00/0.00)   +2.8% (0.00/0.00)   +4.7% (0.00/0.00)   +4.2% (0.04/0.03)   +1.9% (0.00/0.00)
20         +3.4% (0.00/0.00)   +3.0% (0.00/0.00)   +5.0% (0.00/0.00)   +4.6% (0.05/0.03)   +2.1% (0.00/0.00)
22         +3.6% (0.00/0.00)   +3.1% (0.00/0.00)   +5.1% (0.00/0.00)   +4.9% (0.05/0.03)   +2.2% (0.00/0.00)
24         +3.7% (0.00/0.00)   +3.1% (0.00/0.00)   +5.2% (0.00/0.00)   +5.2% (0.04/0.03)   +2.3% (0.00/0.00)
26         +3.7% (0.00/0.00)   +3.0% (0.00/0.00)   +5.2% (0.00/0.00)   +5.4% (0.01/0.01)   +2.3% (0.00/0.00)
=========  ==================  ==================  ==================  ==================  ==================

Input-referred noise
--------------------

At 14 dB with the 1 kOhm source of the benches included, in nV/rtHz.

==============  ====  =======  ======  ============  ==============
Frequency (Hz)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
==============  ====  =======  ======  ============  ==============
1e+04           75.7  74.5     82.4    75.9          77.0
3e+04           48.5  47.7     53.8    48.9          49.3
1e+05           34.3  33.6     39.1    34.8          34.8
3e+05           28.9  28.3     33.7    29.5          29.3
1e+06           26.8  26.2     31.6    27.5          27.2
3e+06           26.2  25.5     31.0    26.9          26.5
1e+07           26.0  25.2     30.9    27.0          26.0
3e+07           26.6  25.5     33.5    29.4          25.2
1e+08           64.3  100.5    201.6   71.9          64.2
==============  ====  =======  ======  ============  ==============

Terms of the model
------------------

Bandwidth at 14 dB in MHz with each term of the model taken out in turn. Leaving out the
follower's inductance drops the s^2 G L C_Z term, and leaving out the copied Miller current drops
the Miller terms of the copies and their lead.

==============  =====  =========  ======  ======================  ======
Corner          Model  Without L  Change  Without Miller current  Change
==============  =====  =========  ======  ======================  ======
tt              24.36  20.16      -17.3%  20.86                   -14.4%
ss_cold         17.20  14.93      -13.2%  15.19                   -11.7%
ss_hot          16.86  14.53      -13.8%  14.90                   -11.6%
ss_hot_lowrc    31.25  26.00      -16.8%  26.07                   -16.6%
ff_cold_highrc  18.33  15.83      -13.6%  16.30                   -11.1%
==============  =====  =========  ======  ======================  ======
