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
was written by ``make tc-mismatch`` on commit 26269d1 with a clean working tree. The runs took 28
minutes with ``-j 8``.

Both modes
----------

The figures are the box TC from -40 to 85 C after trim, in ppm/C. Sigma is the sample standard
deviation.

=========================  ====  =====  =====  ========  ========  =========
Trim mode                  Mean  Sigma  Worst  Above 25  Above 60  No figure
=========================  ====  =====  =====  ========  ========  =========
one reading at 27 C        21.4  14.5   62.8   8         1         0
readings at 27 C and 85 C  5.0   1.3    7.6    0         0         0
=========================  ====  =====  =====  ========  ========  =========

With the second mode the largest error over -40 to 85 C is 0.348% of 500 mV (mean 0.169%), and the
slope codes run from 2 to 12. With nominal devices the first mode gives 3.59 ppm/C at code 16.

One reading at 27 C
-------------------

Worst is the largest TC, and for the code and the outputs the value farthest from 16 and from 500
mV.

=======================  =======  =====  =======  =====
Figure                   Mean     Sigma  Worst    Unit
=======================  =======  =====  =======  =====
Trim code                14.7     4.2    27
Output at code 16, 27 C  503.44   10.28  473.24   mV
Trimmed output, 27 C     499.987  0.680  498.808  mV
Box TC, -40 to 85 C      21.4     14.5   62.8     ppm/C
=======================  =======  =====  =======  =====



Run again after a stop, with their figures kept: sample 19, the start-up at -2.5 C stopped with a
timestep too small and was run again with a step of at most 0.1 us; sample 24, the start-up at -40 C
stopped with a timestep too small and was run again with a step of at most 0.1 us; sample 28, the
start-up at -40 C stopped with a timestep too small and was run again with a step of at most 0.1 us.


Run again after a stop, with their figures kept: sample 2, the start-up at code 10, slope code 7,
window 0, 27 C stopped with a timestep too small and was run again with a step of at most 0.1 us;
sample 9, the start-up at code 8, slope code 6, window 0, 27 C stopped with a timestep too small and
was run again with a step of at most 0.1 us; sample 14, the start-up at -40 C stopped with a
timestep too small and was run again with a step of at most 0.1 us; sample 28, the start-up at -40 C
stopped with a timestep too small and was run again with a step of at most 0.1 us.

Samples
-------

The first three figures are the first mode's, the rest the second mode's: its slope code, its ladder
code, V(85 C) - V(27 C) at code 16 and slope code 8, its box TC and its largest error over
temperature.

======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
Sample  Code  At code 16 (mV)  TC (ppm/C)  Slope code  Code  V85 - V27 (mV)  TC (ppm/C)  Error (%)
======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
1       13    507.42           4.0         8           13    0.129           4.0         -0.049
2       11    513.11           6.7         7           10    0.244           5.0         -0.187
3       12    511.06           19.8        6           11    0.586           3.4         0.301
4       10    514.25           3.1         8           10    0.056           3.1         -0.249
5       16    500.90           14.9        9           16    -0.332          7.2         -0.128
6       16    499.72           37.5        4           14    1.188           5.8         0.209
7       15    502.91           4.0         8           15    0.145           4.0         0.107
8       14    504.78           15.5        6           13    0.510           5.8         -0.048
9       9     518.97           24.6        6           8     0.724           6.9         0.256
10      17    497.09           39.6        12          19    -1.122          4.0         -0.348
11      18    494.96           23.6        6           17    0.721           4.2         0.086
12      15    502.20           43.9        3           12    1.339           7.2         -0.119
13      16    500.19           33.8        4           14    1.055           6.8         0.254
14      12    510.09           8.9         7           11    0.268           3.9         -0.285
15      16    500.89           15.4        7           15    0.463           6.4         -0.069
16      11    511.96           22.1        6           10    0.671           5.1         -0.190
17      25    479.04           11.8        9           25    -0.148          3.9         -0.191
18      11    512.82           3.2         8           11    0.037           3.2         0.027
19      14    505.11           22.9        11          16    -0.695          4.1         0.221
20      13    506.59           20.5        10          15    -0.534          3.4         0.198
21      10    516.15           62.8        2           6     1.932           7.6         -0.247
22      16    499.12           15.9        6           15    0.505           5.7         -0.150
23      17    498.18           48.9        3           14    1.455           4.3         0.149
24      12    509.65           31.1        12          14    -0.958          5.5         -0.244
25      16    500.19           23.9        11          18    -0.676          4.2         0.216
26      9     517.48           21.7        10          10    -0.634          5.7         -0.201
27      19    493.44           27.3        5           17    0.838           5.3         0.105
28      18    493.97           6.0         7           18    0.217           6.1         0.073
29      13    507.77           15.5        10          14    -0.428          4.7         -0.080
30      27    473.24           12.5        9           28    -0.215          4.8         -0.069
======  ====  ===============  ==========  ==========  ====  ==============  ==========  =========
