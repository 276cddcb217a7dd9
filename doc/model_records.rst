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
0          85.7  62.7     55.0    85.5          83.3
2          75.7  54.0     47.5    76.4          73.1
4          65.3  45.3     40.1    67.1          62.0
6          54.5  36.7     33.0    58.0          50.0
8          43.9  29.0     26.8    49.3          37.5
10         34.8  23.2     22.1    41.6          27.2
12         28.3  19.5     18.9    35.6          21.4
14         24.2  17.1     16.8    31.0          18.2
16         21.3  15.4     15.2    27.5          16.1
18         19.1  14.0     13.8    24.5          14.5
20         17.1  12.7     12.6    22.0          13.1
22         15.3  11.5     11.3    19.6          11.7
24         13.6  10.2     10.1    17.4          10.4
26         11.9  9.0      8.9     15.3          9.1
=========  ====  =======  ======  ============  ==============

Peaking (dB)

=========  ====  =======  ======  ============  ==============
Gain (dB)  tt    ss_cold  ss_hot  ss_hot_lowrc  ff_cold_highrc
=========  ====  =======  ======  ============  ==============
0          4.10  2.97     2.96    4.48          3.84
2          2.58  1.62     1.64    3.08          2.25
4          1.25  0.53     0.60    1.87          0.85
6          0.27  0.00     0.02    0.93          0.00
8          0.00  0.00     0.00    0.33          0.00
10         0.00  0.00     0.00    0.07          0.00
12         0.00  0.00     0.00    0.02          0.00
14         0.00  0.00     0.00    0.01          0.00
16         0.00  0.00     0.00    0.02          0.00
18         0.00  0.00     0.00    0.03          0.00
20         0.00  0.00     0.00    0.04          0.00
22         0.00  0.00     0.00    0.04          0.00
24         0.00  0.00     0.00    0.03          0.00
26         0.00  0.00     0.00    0.01          0.00
=========  ====  =======  ======  ============  ==============

Within 6 to 20 dB the model peaks by at most 0.93 dB.

Model against the transistors
-----------------------------

Bandwidth of the model less that of the extracted leaves, in percent of the latter, and the
transistors' peaking in dB beside the model's, from the bandwidth table of ``doc/records.rst``
(``make records``). The model is fitted up to 50 MHz, so it reads low where the closed loop
is faster than that.

=========  ==================  ==================  ==================  ==================  ==================
Gain (dB)  tt                  ss_cold             ss_hot              ss_hot_lowrc        ff_cold_highrc
=========  ==================  ==================  ==================  ==================  ==================
0          -26.3% (4.10/3.92)  -53.5% (2.97/2.99)  -54.0% (2.96/2.97)  -28.1% (4.48/5.73)  -22.3% (3.84/3.75)
2          -27.4% (2.58/2.50)  -56.5% (1.62/1.74)  -56.1% (1.64/1.76)  -30.3% (3.08/3.36)  -20.6% (2.25/2.26)
4          -24.8% (1.25/1.20)  -56.9% (0.53/0.67)  -6.0% (0.60/0.74)   -31.8% (1.87/1.66)  -12.5% (0.85/0.88)
6          -12.0% (0.27/0.28)  +0.2% (0.00/0.06)   +2.9% (0.02/0.13)   -30.4% (0.93/0.79)  -2.2% (0.00/0.02)
8          -0.5% (0.00/0.00)   +3.5% (0.00/0.00)   +5.0% (0.00/0.00)   -14.9% (0.33/0.28)  +3.2% (0.00/0.00)
10         +3.1% (0.00/0.00)   +3.0% (0.00/0.00)   +4.6% (0.00/0.00)   -2.6% (0.07/0.07)   +2.6% (0.00/0.00)
12         +3.4% (0.00/0.00)   +2.5% (0.00/0.00)   +4.1% (0.00/0.00)   +1.6% (0.02/0.02)   +1.7% (0.00/0.00)
14         +3.2% (0.00/0.00)   +2.4% (0.00/0.00)   +4.1% (0.00/0.00)   +3.2% (0.01/0.01)   +1.6% (0.00/0.00)
16         +3.2% (0.00/0.00)   +2.6% (0.00/0.00)   +4.4% (0.00/0.00)   +3.9% (0.02/0.01)   +1.7% (0.00/0.00)
18         +3.4% (0.00/0.00)   +2.9% (0.00/0.00)   +4.6% (0.00/0.00)   +4.4% (0.03/0.02)   +1.9% (0.00/0.00)
20         +3.5% (0.00/0.00)   +3.1% (0.00/0.00)   +4.9% (0.00/0.00)   +4.8% (0.04/0.03)   +2.1% (0.00/0.00)
22         +3.7% (0.00/0.00)   +3.2% (0.00/0.00)   +5.1% (0.00/0.00)   +5.1% (0.04/0.03)   +2.2% (0.00/0.00)
24         +3.8% (0.00/0.00)   +3.1% (0.00/0.00)   +5.2% (0.00/0.00)   +5.3% (0.03/0.02)   +2.3% (0.00/0.00)
26         +3.8% (0.00/0.00)   +3.1% (0.00/0.00)   +5.2% (0.00/0.00)   +5.5% (0.01/0.01)   +2.3% (0.00/0.00)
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
3e+07           26.7  25.5     33.5    29.4          25.2
1e+08           64.5  101.6    205.1   72.7          64.3
==============  ====  =======  ======  ============  ==============

Terms of the model
------------------

Bandwidth at 14 dB in MHz with each term of the model taken out in turn. Leaving out the
follower's inductance drops the s^2 G L C_Z term, and leaving out the copied Miller current drops
the Miller terms of the copies and their lead.

==============  =====  =========  ======  ======================  ======
Corner          Model  Without L  Change  Without Miller current  Change
==============  =====  =========  ======  ======================  ======
tt              24.20  20.05      -17.1%  20.77                   -14.2%
ss_cold         17.14  14.89      -13.1%  15.15                   -11.6%
ss_hot          16.76  14.46      -13.7%  14.83                   -11.5%
ss_hot_lowrc    31.03  25.80      -16.9%  25.96                   -16.3%
ff_cold_highrc  18.22  15.76      -13.5%  16.23                   -10.9%
==============  =====  =========  ======  ======================  ======
