Trimmed temperature coefficient under mismatch
==============================================

A part is trimmed as in production and then read over temperature. The tc_trimmed bench reads the
output at code 16 and 27 C at the end of a start-up from a 10 us supply ramp, takes the code from
``divot.trim``, and reads the trimmed output at 11 temperatures from -40 to 85 C, each at the end of
its own supply ramp, in the same ngspice session so that the mismatch sample stays the same. The
figure is the box temperature coefficient, (max - min) / (mean x 125 C).

``make tc-mismatch`` runs the bench on 30 fixed-seed mismatch samples of the schematic at tt, with
the kit's mismatch on for every device. This record was written by ``make tc-mismatch`` on commit
8960b44 with a clean working tree. The runs took 10 minutes with ``-j 4``.

Results
-------

Sigma is the sample standard deviation. Worst is the largest TC, and for the code and the outputs
the value farthest from 16 and from 500 mV.

=======================  =======  =====  =======  =====
Figure                   Mean     Sigma  Worst    Unit
=======================  =======  =====  =======  =====
Trim code                16.2     4.0    25
Output at code 16, 27 C  499.87   9.86   478.56   mV
Trimmed output, 27 C     500.103  0.541  501.308  mV
Box TC, -40 to 85 C      26.8     21.9   110.1    ppm/C
=======================  =======  =====  =======  =====

12 of 29 samples are above 25 ppm/C and 1 above 60 ppm/C. With nominal devices the same bench gives
5.14 ppm/C at code 16.

1 samples gave no figure and are left out of the statistics, which makes this run a failure (sample
3: tc_trimmed: the start-up at -40 C failed).

Samples
-------

======  ======  ===============  ============  ==========
Sample  Code    At code 16 (mV)  Trimmed (mV)  TC (ppm/C)
======  ======  ===============  ============  ==========
1       13      507.92           500.408       3.6
2       22      486.48           501.056       38.9
3       failed
4       18      494.91           499.942       12.1
5       25      478.56           500.016       7.9
6       14      505.20           500.115       13.1
7       20      490.00           499.812       10.0
8       19      492.35           499.617       19.7
9       12      509.90           499.864       26.6
10      13      508.69           501.021       110.1
11      13      508.13           500.605       43.0
12      13      507.26           499.769       3.3
13      11      512.41           499.624       21.4
14      16      499.73           499.726       19.4
15      14      504.19           499.262       3.8
16      13      507.18           499.649       43.6
17      22      486.44           500.632       9.5
18      17      497.42           499.888       40.6
19      16      500.14           500.143       31.0
20      19      493.78           501.308       16.5
21      17      497.72           500.189       56.6
22      14      503.93           498.954       19.8
23      22      485.61           500.031       31.8
24      17      497.53           500.015       54.9
25      14      504.80           499.763       36.4
26      15      502.21           499.682       35.4
27      13      508.00           500.448       21.9
28      8       521.38           500.411       16.5
29      16      500.91           500.912       16.4
30      23      483.36           500.113       12.3
======  ======  ===============  ============  ==========
