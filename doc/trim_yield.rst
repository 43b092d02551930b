Trim yield from the model
=========================

``make trim-yield`` on commit 9a0e80e with uncommitted changes drew 1000 parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt (``signoff sim signoff/divot.toml model --corner tt``), at 1.2 V. Each part is read at code 16 and 27 C, trimmed with ``divot.trim``, and read again at its code at 27 C and at the tc bench's 11 temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C).

Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each term's sigma is scaled until the model's trimmed TC sigma with that group alone meets the group's sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold mismatch through gm/Id, 23.1 per volt at 27 C falling by 0.088 per volt and kelvin, a desk figure for M_A and M_O between -40 and 85 C rather than a fitted one.

===============  =================================================  =================  =======================  =====================
Group            Model term                                         Sigma of the term  TC sigma, split (ppm/C)  TC sigma, model alone
===============  =================================================  =================  =======================  =====================
npn13G2 units    bipolar area, relative error of the density ratio  0.02659            13.0                     13.0
core mirror      mirror threshold mismatch, V                       5.002e-05          2.1                      2.2
error amplifier  amplifier offset at 27 C, PTAT, V                  0.0002221          3.7                      3.8
resistors        relative error of R2 against R1                    0.006509           6.4                      6.3
===============  =================================================  =================  =======================  =====================

Results
-------

0 of 1000 parts read outside the trim range at code 16 and were rejected.

=============================  =====  =======  ======  =======  =======  =======  =======  =======
Figure                         Unit   Mean     Sigma   0.5%     5%       50%      95%      99.5%
=============================  =====  =======  ======  =======  =======  =======  =======  =======
Output at code 16, 27 C        mV     499.812  3.908   489.997  493.094  499.880  506.250  508.385
Trim code                             16.102   1.596   13.000   13.950   16.000   19.000   20.000
Trimmed output - 500 mV, 27 C  mV     0.037    0.719   -1.248   -1.132   0.046    1.125    1.236
Box TC, -40 to 85 C            ppm/C  21.614   15.612  2.871    3.720    17.760   52.861   71.954
=============================  =====  =======  ======  =======  =======  =======  =======  =======

Against the transistors
-----------------------

The 30 samples of doc/tc_mismatch.rst were trimmed and read over temperature in the same way, with every device of the kit's mismatch models on.

================  =================  =======================  =============================
Figure            Model, 1000 parts  Transistors, 30 samples  Sampling error of the samples
================  =================  =======================  =============================
Mean TC (ppm/C)   21.6               19.7                     2.7
TC sigma (ppm/C)  15.6               15.1                     2.0
Above 25 ppm/C    33.2%              30.0%
Above 60 ppm/C    1.8%               3.3%
================  =================  =======================  =============================

The model's mean differs from the transistors' by 1.9 ppm/C, within twice the sampling error of 30 samples (5.5 ppm/C). The model's sigma differs from the transistors' by 0.6 ppm/C, within twice the sampling error of 30 samples (4.0 ppm/C).

Before trim the model's sigma at code 16 is 3.91 mV against 12.89 mV of the transistors. The terms are sized on the TC alone, and the kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a term of its own here, which the trim removes.

.. image:: trim_yield_tc.png

.. image:: trim_yield_error.png
