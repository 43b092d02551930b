Trim yield from the model
=========================

``make trim-yield`` on commit 6aae745 drew 1000 parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt (``signoff sim signoff/divot.toml model --corner tt``), at 1.2 V. Each part is read at ladder code 16 and slope code 8, at 27 C and at 85 C, and trimmed by both modes of ``divot.trim``: the first takes the ladder code from the reading at 27 C and keeps slope code 8, and the second takes the slope code from V(85 C) - V(27 C) and then the ladder code. Each trimmed part is read again at 27 C and at the tc bench's 11 temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C), and the largest error is the largest |V - 500 mV| over those temperatures, in % of 500 mV.

Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each term's sigma is scaled until the model's TC sigma after the first mode with that group alone meets the group's sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold mismatch through gm/Id, 23.1 per volt at 27 C falling by 0.088 per volt and kelvin, a desk figure for M_A and M_O between -40 and 85 C rather than a fitted one. The amplifier's offset is taken as PTAT, as a current-factor mismatch of its pair gives in weak inversion, since a constant offset is trimmed out with the output and leaves almost no slope. The main and short units of R2 move together.

===============  =================================================  =================  =======================  =====================
Group            Model term                                         Sigma of the term  TC sigma, split (ppm/C)  TC sigma, model alone
===============  =================================================  =================  =======================  =====================
npn13G2 units    bipolar area, relative error of the density ratio  0.02684            13.0                     13.1
core mirror      mirror threshold mismatch, V                       3.229e-05          2.1                      2.2
error amplifier  amplifier offset at 27 C, PTAT, V                  0.0001643          3.6                      3.7
resistors        relative error of R2 against R1                    0.007389           7.6                      7.6
===============  =================================================  =================  =======================  =====================

Results
-------

The percentiles at 0.135% and 99.865% are three sigma either side of a normal distribution.

============================  ====  =======  =====  =======  =======  =======
Figure                        Unit  Mean     Sigma  0.135%   50%      99.865%
============================  ====  =======  =====  =======  =======  =======
Output at code 16, 27 C       mV    499.555  3.913  487.929  499.663  510.580
V(85 C) - V(27 C) at code 16  mV    0.120    0.776  -2.011   0.148    2.111
============================  ====  =======  =====  =======  =======  =======

=========================  =============================  =====  ======  ======  ======  ======  =======
Trim mode                  Figure                         Unit   Mean    Sigma   0.135%  50%     99.865%
=========================  =============================  =====  ======  ======  ======  ======  =======
one reading at 27 C        Ladder code                           16.19   1.58    12.00   16.00   21.00
one reading at 27 C        Trimmed output - 500 mV, 27 C  mV     0.001   0.708   -1.253  -0.010  1.246
one reading at 27 C        Box TC, -40 to 85 C            ppm/C  22.190  15.432  3.343   18.214  77.842
one reading at 27 C        Largest error, -40 to 85 C     %      0.261   0.123   0.028   0.250   0.640
readings at 27 C and 85 C  Ladder code                           16.06   2.75    8.34    16.00   24.00
readings at 27 C and 85 C  Slope code                            7.81    2.82    1.00    8.00    15.00
readings at 27 C and 85 C  Trimmed output - 500 mV, 27 C  mV     -0.041  0.720   -1.353  -0.065  1.265
readings at 27 C and 85 C  Box TC, -40 to 85 C            ppm/C  4.654   0.936   3.259   4.614   6.674
readings at 27 C and 85 C  Largest error, -40 to 85 C     %      0.153   0.073   0.025   0.150   0.299
=========================  =============================  =====  ======  ======  ======  ======  =======

=========================  ==============  ==============  ===========================
Trim mode                  Above 25 ppm/C  Above 60 ppm/C  Above 0.4% over temperature
=========================  ==============  ==============  ===========================
one reading at 27 C        35.8%           2.1%            13.3%
readings at 27 C and 85 C  0.0%            0.0%            0.0%
=========================  ==============  ==============  ===========================

4 parts were refused:

=========================  ==========================  =====
Trim mode                  Reason                      Parts
=========================  ==========================  =====
readings at 27 C and 85 C  slope code outside 0 to 15  4
=========================  ==========================  =====

Against the transistors
-----------------------

doc/tc_mismatch.rst gives 30 samples of the first mode and 30 of the second, trimmed and read over temperature in the same way with every device of the kit's mismatch models on. The sampling error is that of the samples' mean and sigma.

========================  =========================  =====  ===========  ==============
Figure                    Trim mode                  Model  Transistors  Sampling error
========================  =========================  =====  ===========  ==============
Box TC (ppm/C), mean      one reading at 27 C        22.19  21.38        2.65
Box TC (ppm/C), sigma     one reading at 27 C        15.43  14.51        1.91
Box TC (ppm/C), mean      readings at 27 C and 85 C  4.65   5.04         0.24
Box TC (ppm/C), sigma     readings at 27 C and 85 C  0.94   1.30         0.17
Largest error (%), mean   readings at 27 C and 85 C  0.15   0.17         0.02
Largest error (%), sigma  readings at 27 C and 85 C  0.07   0.09         0.01
========================  =========================  =====  ===========  ==============

Box TC by one reading at 27 C: mean within twice the sampling error and sigma within twice the sampling error. Box TC by readings at 27 C and 85 C: mean within twice the sampling error and sigma outside twice the sampling error. Largest error by readings at 27 C and 85 C: mean within twice the sampling error and sigma within twice the sampling error.

Before trim the model's sigma at code 16 is 3.91 mV against 10.28 mV of the transistors. The terms are sized on the TC alone, and the kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a term of its own here, which the trim removes.

.. image:: trim_yield_tc.png

.. image:: trim_yield_error.png
