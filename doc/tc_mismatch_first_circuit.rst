Trimmed temperature coefficient under mismatch, first circuit
=============================================================

This is the record of the first circuit (8 and 64 npn13G2 units, undegenerated mirror), kept for comparison with the current one.


A part is trimmed as in production and then read over temperature. The tc_trimmed bench reads the
output at code 16 and 27 C at the end of a start-up from a 10 us supply ramp, takes the code from
``divot.trim``, and reads the trimmed output at 11 temperatures from -40 to 85 C, each at the end of
its own supply ramp, in the same ngspice session so that the mismatch sample stays the same. The
figure is the box temperature coefficient, (max - min) / (mean x 125 C).

``make tc-mismatch`` runs the bench on 30 fixed-seed mismatch samples of the schematic at tt, with
the kit's mismatch on for every device. This record was written by ``make tc-mismatch`` on
the first circuit, whose commit was rewritten before it landed; the record itself landed in
commit 8960b44. The runs took 11 minutes with ``-j 3``.

Results
-------

Sigma is the sample standard deviation. Worst is the largest TC, and for the code and the outputs
the value farthest from 16 and from 500 mV.

=======================  =======  =====  =======  =====
Figure                   Mean     Sigma  Worst    Unit
=======================  =======  =====  =======  =====
Trim code                13.9     4.3    6
Output at code 16, 27 C  505.65   10.82  526.95   mV
Trimmed output, 27 C     500.081  0.740  501.404  mV
Box TC, -40 to 85 C      33.1     32.4   157.4    ppm/C
=======================  =======  =====  =======  =====

14 of 30 samples are above 25 ppm/C and 4 above 60 ppm/C. With nominal devices the same bench gives
2.42 ppm/C at code 16.

Samples
-------

======  ====  ===============  ============  ==========
Sample  Code  At code 16 (mV)  Trimmed (mV)  TC (ppm/C)
======  ====  ===============  ============  ==========
1       15    502.50           499.999       58.8
2       9     517.24           499.264       28.5
3       19    492.10           499.279       37.5
4       12    509.92           499.807       5.2
5       13    508.06           500.595       43.8
6       12    511.33           501.186       26.1
7       15    501.79           499.331       2.9
8       15    503.58           501.023       69.1
9       19    492.75           500.068       70.2
10      9     519.03           501.001       22.9
11      14    505.76           500.802       47.0
12      6     526.95           500.541       14.2
13      16    500.93           500.927       74.5
14      23    482.36           499.239       15.8
15      13    507.08           499.483       15.7
16      11    511.67           499.116       5.2
17      11    512.49           500.013       9.4
18      23    483.78           500.980       3.9
19      23    483.17           499.775       14.0
20      12    509.34           499.273       5.9
21      12    510.06           499.898       28.8
22      8     521.33           500.453       11.0
23      12    509.53           499.396       55.7
24      9     517.40           499.417       7.4
25      16    500.41           500.406       13.0
26      15    501.37           498.976       50.8
27      15    503.64           501.151       13.8
28      15    501.94           499.444       157.4
29      11    513.05           500.185       59.6
30      13    508.89           501.404       24.5
======  ====  ===============  ============  ==========
