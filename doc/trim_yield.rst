Trim yield from the model
=========================

``make trim-yield`` on commit 00f0bd0 drew 1000 parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt (``signoff sim signoff/divot.toml model --corner tt``), at 1.2 V. Each part is read at code 16 and 27 C, trimmed with ``divot.trim``, and read again at its code at 27 C and at the tc bench's 11 temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C).

Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each term's sigma is scaled until the model's trimmed TC sigma with that group alone meets the group's sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold mismatch through gm/Id, 23.1 per volt at 27 C falling by 0.088 per volt and kelvin, a desk figure for M_A and M_O between -40 and 85 C rather than a fitted one. The amplifier's offset is taken as PTAT, as a current-factor mismatch of its pair gives in weak inversion, since a constant offset is trimmed out with the output and leaves almost no slope (0.2 ppm/C of sigma for 0.5 mV).

===============  =================================================  =================  =======================  =====================
Group            Model term                                         Sigma of the term  TC sigma, split (ppm/C)  TC sigma, model alone
===============  =================================================  =================  =======================  =====================
npn13G2 units    bipolar area, relative error of the density ratio  0.02659            13.0                     13.0
core mirror      mirror threshold mismatch, V                       5.002e-05          2.1                      2.2
error amplifier  amplifier offset at 27 C, PTAT, V                  0.0002169          3.6                      3.7
resistors        relative error of R2 against R1                    0.007581           7.6                      7.5
===============  =================================================  =================  =======================  =====================

Results
-------

0 of 1000 parts read outside the trim range at code 16 and were rejected.

=============================  =====  =======  ======  =======  =======  =======  =======  =======
Figure                         Unit   Mean     Sigma   0.5%     5%       50%      95%      99.5%
=============================  =====  =======  ======  =======  =======  =======  =======  =======
Output at code 16, 27 C        mV     499.826  4.023   489.497  492.966  499.924  506.471  508.555
Trim code                             16.096   1.630   13.000   13.000   16.000   19.000   20.000
Trimmed output - 500 mV, 27 C  mV     0.034    0.725   -1.235   -1.131   0.040    1.148    1.232
Box TC, -40 to 85 C            ppm/C  22.288   16.068  2.873    3.678    18.165   54.349   73.245
=============================  =====  =======  ======  =======  =======  =======  =======  =======

Against the transistors
-----------------------

The 30 samples of doc/tc_mismatch.rst were trimmed and read over temperature in the same way, with every device of the kit's mismatch models on.

================  =================  =======================  =============================
Figure            Model, 1000 parts  Transistors, 30 samples  Sampling error of the samples
================  =================  =======================  =============================
Mean TC (ppm/C)   22.3               19.7                     2.7
TC sigma (ppm/C)  16.1               15.1                     2.0
Above 25 ppm/C    35.9%              30.0%
Above 60 ppm/C    2.2%               3.3%
================  =================  =======================  =============================

The model's mean differs from the transistors' by 2.6 ppm/C, within twice the sampling error of 30 samples (5.5 ppm/C). The model's sigma differs from the transistors' by 1.0 ppm/C, within twice the sampling error of 30 samples (4.0 ppm/C).

Before trim the model's sigma at code 16 is 4.02 mV against 12.89 mV of the transistors. The terms are sized on the TC alone, and the kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a term of its own here, which the trim removes.

.. image:: trim_yield_tc.png

.. image:: trim_yield_error.png
