Trimmed temperature coefficient under mismatch
==============================================

A part is trimmed as in production and then read over temperature. The tc_trimmed bench reads the
output at code 16 and 27 C at the end of a start-up from a 10 us supply ramp, takes the code from
``divot.trim``, and reads the trimmed output at 11 temperatures from -40 to 85 C, each at the end of
its own supply ramp, in the same ngspice session so that the mismatch sample stays the same. The
figure is the box temperature coefficient, (max - min) / (mean x 125 C).

``make tc-mismatch`` runs the bench on 30 fixed-seed mismatch samples of the macro at tt, as
signoff/divot.toml simulates it (divot_core extracted from its layout where the configuration gives
one, the other leaves as schematics), with the kit's mismatch on for every device. This record was
written by ``make tc-mismatch`` on commit 726edde with a clean working tree. The runs took 19
minutes with ``-j 5``.

Results
-------

Sigma is the sample standard deviation. Worst is the largest TC, and for the code and the outputs
the value farthest from 16 and from 500 mV.

=======================  =======  =====  =======  =====
Figure                   Mean     Sigma  Worst    Unit
=======================  =======  =====  =======  =====
Trim code                14.1     5.1    6
Output at code 16, 27 C  505.26   12.89  525.89   mV
Trimmed output, 27 C     500.090  0.713  498.718  mV
Box TC, -40 to 85 C      19.7     15.1   67.1     ppm/C
=======================  =======  =====  =======  =====

9 of 30 samples are above 25 ppm/C and 1 above 60 ppm/C. With nominal devices the same bench gives
3.23 ppm/C at code 16.


Run again after a stop, with their figures kept: sample 1, the start-up at -27.5 C stopped with a
timestep too small and was run again with a step of at most 0.1 us.

Samples
-------

======  ====  ===============  ============  ==========
Sample  Code  At code 16 (mV)  Trimmed (mV)  TC (ppm/C)
======  ====  ===============  ============  ==========
1       13    506.97           499.330       4.7
2       16    500.02           500.017       14.2
3       13    508.44           500.981       14.4
4       13    507.15           499.631       13.1
5       12    510.52           500.444       12.1
6       23    482.82           499.570       6.1
7       13    508.57           500.963       15.4
8       15    502.19           499.709       3.6
9       12    509.22           499.129       38.0
10      7     524.45           500.803       21.7
11      12    508.96           498.819       11.2
12      7     524.74           501.169       10.1
13      17    497.33           499.854       47.7
14      6     525.89           499.909       22.5
15      19    492.66           499.972       29.5
16      12    510.41           500.199       31.3
17      16    500.26           500.264       31.4
18      7     523.24           499.631       21.0
19      10    515.66           500.072       6.9
20      22    486.26           500.749       35.9
21      10    514.21           498.718       5.9
22      17    496.51           498.904       67.1
23      21    487.67           499.855       17.4
24      25    479.19           500.944       9.2
25      16    500.63           500.627       10.0
26      13    508.34           500.953       39.0
27      7     524.07           500.717       10.8
28      10    515.71           500.382       29.8
29      18    494.50           499.401       3.7
30      20    491.15           500.972       6.4
======  ====  ===============  ============  ==========
