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
0          79.0  62.4     53.7    83.3          75.7
2          68.3  53.7     46.3    74.1          64.6
4          57.6  44.9     39.1    64.8          53.1
6          47.2  36.4     32.2    55.8          41.4
8          37.8  28.7     26.3    47.4          30.9
10         30.6  23.0     21.8    40.3          23.6
12         25.7  19.4     18.8    34.7          19.4
14         22.5  17.1     16.7    30.4          17.0
16         20.2  15.3     15.1    27.1          15.2
18         18.2  13.9     13.8    24.3          13.8
20         16.5  12.7     12.5    21.8          12.6
22         14.8  11.4     11.3    19.4          11.3
24         13.2  10.2     10.1    17.3          10.1
26         11.6  9.0      8.9     15.2          8.9
=========  ====  =======  ======  ============  ==============

Peaking (dB)

=========  ====  =======  ======  ============  ==============
Gain (dB)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
=========  ====  =======  ======  ============  ==============
0          3.48  2.95     2.94    4.31          3.22
2          2.06  1.60     1.63    2.95          1.73
4          0.89  0.52     0.60    1.78          0.52
6          0.12  0.00     0.03    0.89          0.00
8          0.00  0.00     0.00    0.33          0.00
10         0.00  0.00     0.00    0.09          0.00
12         0.00  0.00     0.00    0.03          0.00
14         0.00  0.00     0.00    0.02          0.00
16         0.00  0.00     0.00    0.03          0.00
18         0.00  0.00     0.00    0.04          0.00
20         0.00  0.00     0.00    0.05          0.00
22         0.00  0.00     0.00    0.05          0.00
24         0.00  0.00     0.00    0.04          0.00
26         0.00  0.00     0.00    0.02          0.00
=========  ====  =======  ======  ============  ==============

Within 6 to 20 dB the model peaks by at most 0.89 dB.

Model against the transistors
-----------------------------

Bandwidth of the model less that of the extracted leaves, in percent of the latter, and the
transistors' peaking in dB beside the model's, from the bandwidth table of ``doc/records.rst``
(``make records``). The model is fitted up to 50 MHz, so it reads low where the closed loop
is faster than that.

=========  ==================  ==================  ==================  ==================  ==================
Gain (dB)  tt                  ss_cold             ss_hot              ss_hot_lowrc        ff_cold_highrc
=========  ==================  ==================  ==================  ==================  ==================
0          -37.2% (3.48/3.34)  -53.8% (2.95/2.90)  -53.8% (2.94/2.95)  -29.0% (4.31/4.82)  -41.1% (3.22/3.04)
2          -40.1% (2.06/2.03)  -56.8% (1.60/1.67)  -54.7% (1.63/1.76)  -31.1% (2.95/2.78)  -43.0% (1.73/1.70)
4          -40.4% (0.89/0.91)  -7.1% (0.52/0.64)   -4.4% (0.60/0.75)   -32.0% (1.78/1.61)  -22.7% (0.52/0.58)
6          -10.9% (0.12/0.20)  +5.1% (0.00/0.06)   +3.0% (0.03/0.14)   -27.2% (0.89/0.78)  +5.8% (0.00/0.01)
8          +1.7% (0.00/0.00)   +7.3% (0.00/0.00)   +4.8% (0.00/0.00)   -10.6% (0.33/0.29)  +9.6% (0.00/0.00)
10         +4.0% (0.00/0.00)   +5.7% (0.00/0.00)   +4.5% (0.00/0.00)   -1.6% (0.09/0.08)   +6.3% (0.00/0.00)
12         +3.8% (0.00/0.00)   +4.3% (0.00/0.00)   +4.1% (0.00/0.00)   +1.7% (0.03/0.03)   +3.9% (0.00/0.00)
14         +3.5% (0.00/0.00)   +3.7% (0.00/0.00)   +4.1% (0.00/0.00)   +3.1% (0.02/0.02)   +2.8% (0.00/0.00)
16         +3.3% (0.00/0.00)   +3.5% (0.00/0.00)   +4.4% (0.00/0.00)   +3.8% (0.03/0.02)   +2.3% (0.00/0.00)
18         +3.3% (0.00/0.00)   +3.5% (0.00/0.00)   +4.7% (0.00/0.00)   +4.2% (0.04/0.03)   +2.1% (0.00/0.00)
20         +3.3% (0.00/0.00)   +3.5% (0.00/0.00)   +4.9% (0.00/0.00)   +4.6% (0.05/0.04)   +2.0% (0.00/0.00)
22         +3.4% (0.00/0.00)   +3.5% (0.00/0.00)   +5.1% (0.00/0.00)   +4.9% (0.05/0.04)   +1.9% (0.00/0.00)
24         +3.4% (0.00/0.00)   +3.3% (0.00/0.00)   +5.2% (0.00/0.00)   +5.2% (0.04/0.03)   +1.8% (0.00/0.00)
26         +3.3% (0.00/0.00)   +3.1% (0.00/0.00)   +5.2% (0.00/0.00)   +5.4% (0.02/0.01)   +1.7% (0.00/0.00)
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
1e+07           25.9  25.1     30.8    26.9          25.9
3e+07           26.2  24.7     32.3    28.8          24.7
1e+08           62.6  85.1     175.7   65.1          63.3
==============  ====  =======  ======  ============  ==============

Terms of the model
------------------

Bandwidth at 14 dB in MHz with each term of the model taken out in turn. Leaving out the
follower's inductance drops the s^2 G L C_Z term, and leaving out the copied Miller current drops
the Miller terms of the copies and their lead.

==============  =====  =========  ======  ======================  ======
Corner          Model  Without L  Change  Without Miller current  Change
==============  =====  =========  ======  ======================  ======
tt              22.51  18.96      -15.8%  19.89                   -11.7%
ss_cold         17.05  14.82      -13.1%  15.09                   -11.5%
ss_hot          16.68  14.42      -13.6%  14.79                   -11.3%
ss_hot_lowrc    30.42  25.43      -16.4%  25.68                   -15.6%
ff_cold_highrc  16.97  14.91      -12.1%  15.47                   -8.8%
==============  =====  =========  ======  ======================  ======
