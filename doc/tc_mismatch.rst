Trimmed temperature coefficient under mismatch
==============================================

A part is trimmed as in production and then read over temperature, by each of the two trim modes.
The tc_trimmed bench reads the output at code 16 and 27 C at the end of a start-up from a 10 us
supply ramp, takes the code from ``divot.trim``, and reads the trimmed output at 11 temperatures
from -40 to 85 C, each at the end of its own supply ramp, in the same ngspice session so that the
mismatch sample stays the same. The tc_two_temperature bench reads the part at code 16 and slope
code 8 at 27 C and at 85 C, takes the slope code and then the ladder code from the second mode of
``divot.trim``, and reads the trimmed output over the same temperatures. The figure is the box
temperature coefficient, (max - min) / (mean x 125 C).

``make tc-mismatch`` runs both benches on the same 30 fixed-seed mismatch samples of the macro at
tt, as signoff/divot.toml simulates it (divot_core extracted from its layout where the configuration
gives one, the other leaves as schematics), with the kit's mismatch on for every device. This record
was written by ``make tc-mismatch`` on commit 5690cf7 with a clean working tree. The runs took 63
minutes with ``-j 3``.

Both modes
----------

The figures are the box TC from -40 to 85 C after trim, in ppm/C. Sigma is the sample standard
deviation.

=========================  ====  =====  =====  ========  ========  =========
Trim mode                  Mean  Sigma  Worst  Above 25  Above 60  No figure
=========================  ====  =====  =====  ========  ========  =========
one reading at 27 C        21.0  17.2   69.4   8         1         0
readings at 27 C and 85 C  4.3   1.2    8.2    0         0         0
=========================  ====  =====  =====  ========  ========  =========

With the second mode the largest error over -40 to 85 C is 0.297% of 500 mV (mean 0.151%), and the
slope codes run from 1 to 14. With nominal devices the first mode gives 3.57 ppm/C at code 16.

One reading at 27 C
-------------------

Worst is the largest TC, and for the code and the outputs the value farthest from 16 and from 500
mV.

=======================  =======  =====  =======  =====
Figure                   Mean     Sigma  Worst    Unit
=======================  =======  =====  =======  =====
Trim code                14.9     4.3    7
Output at code 16, 27 C  502.83   10.86  524.05   mV
Trimmed output, 27 C     499.959  0.737  501.376  mV
Box TC, -40 to 85 C      21.0     17.2   69.4     ppm/C
=======================  =======  =====  =======  =====



Run again after a stop, with their figures kept: sample 12, the start-up at -27.5 C stopped with a
timestep too small and was run again with a step of at most 0.1 us; sample 24, the start-up at 35 C
stopped with a timestep too small and was run again with a step of at most 0.1 us.


Samples
-------

The first three figures are the first mode's, the rest the second mode's: its slope code, its ladder
code, V(85 C) - V(27 C) at code 16 and slope code 8, its box TC and its largest error over
temperature.

======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
Sample  Code  At code 16 (mV)  TC (ppm/C)  Slope code  Code  V85 - V27 (mV)  TC (ppm/C)  Error (%)
======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
1       17    498.75           15.7        9           17    -0.340          8.2         -0.058
2       20    489.22           19.8        10          22    -0.412          4.0         0.244
3       14    505.65           24.8        5           12    0.790           6.0         -0.080
4       18    494.90           4.1         8           18    0.183           4.1         -0.043
5       17    497.77           11.8        7           16    0.416           3.6         -0.151
6       8     520.90           42.5        4           6     1.292           4.8         0.281
7       14    503.99           5.9         9           15    -0.085          6.1         0.057
8       13    508.30           8.0         7           12    0.281           4.7         -0.131
9       13    506.96           3.4         8           13    0.105           3.4         -0.126
10      10    514.57           43.0        4           8     1.295           3.6         0.065
11      18    495.35           28.4        11          20    -0.787          3.4         0.108
12      15    501.46           15.4        10          17    -0.374          5.1         0.200
13      14    504.36           9.4         7           14    0.284           4.7         0.200
14      19    492.92           30.7        5           17    0.902           3.2         -0.075
15      11    512.07           3.3         8           11    0.029           3.3         -0.160
16      12    511.37           18.4        10          13    -0.507          3.0         0.217
17      13    506.69           69.4        1           9     2.111           3.9         -0.230
18      21    488.53           56.7        14          24    -1.556          4.3         -0.192
19      18    495.55           24.8        11          20    -0.662          4.3         0.227
20      12    509.27           11.9        9           13    -0.303          5.0         0.073
21      7     524.05           20.8        6           6     0.575           2.8         0.205
22      19    491.73           11.2        9           20    -0.196          3.4         -0.031
23      14    505.45           21.9        6           13    0.691           3.7         0.196
24      24    481.08           39.5        4           21    1.216           4.0         -0.212
25      18    493.92           7.0         8           18    -0.054          7.0         -0.297
26      23    483.07           4.1         8           23    0.183           4.1         -0.040
27      13    508.14           5.2         8           13    0.124           5.2         0.157
28      8     520.96           3.9         8           8     -0.021          3.9         0.033
29      11    512.38           47.9        3           8     1.443           3.3         -0.244
30      14    505.52           21.1        6           13    0.672           3.4         0.211
======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
