Trim yield from the model
=========================

``make trim-yield`` on commit 7623499 with uncommitted changes drew 1000 parts from the Verilog-A model (model/divot.va) with the parameters that the model bench fitted at tt (``signoff sim signoff/divot.toml model --corner tt``), at 1.2 V. Each part is read at ladder code 16 and slope code 8, at 27 C and at 85 C, and trimmed by both modes of ``divot.trim``: the first takes the ladder code from the reading at 27 C and keeps slope code 8, and the second takes the slope code from V(85 C) - V(27 C) and then the ladder code. Each reading that the trim takes carries a noise of 104.0 uVrms, drawn afresh for each reading, which is the 0.1 to 10 Hz output noise that the noise testbench gives at tt (``signoff sim signoff/divot.toml noise --corner tt``), the band of the production reading (doc/datasheet.rst). Each trimmed part is read again at 27 C and at the tc bench's 11 temperatures from -40 to 85 C. The box TC is (max - min) / (mean x 125 C), and the largest error is the largest |V - 500 mV| over those temperatures, in % of 500 mV.

Mismatch enters through one term a group, drawn from a normal distribution with a fixed seed. Each term's sigma is scaled until the model's TC sigma after the first mode with that group alone meets the group's sigma in doc/tc_split.rst, on 200 parts. The mirror's ratio error follows its threshold mismatch through gm/Id, 23.1 per volt at 27 C falling by 0.088 per volt and kelvin, a desk figure for M_A and M_O between -40 and 85 C rather than a fitted one. The amplifier's offset is taken as PTAT, as a current-factor mismatch of its pair gives in weak inversion, since a constant offset is trimmed out with the output and leaves almost no slope. The main and short units of R2 move together.

===============  =================================================  =================  =======================  =====================
Group            Model term                                         Sigma of the term  TC sigma, split (ppm/C)  TC sigma, model alone
===============  =================================================  =================  =======================  =====================
npn13G2 units    bipolar area, relative error of the density ratio  0.02687            13.0                     13.1
core mirror      mirror threshold mismatch, V                       3.277e-05          2.1                      2.2
error amplifier  amplifier offset at 27 C, PTAT, V                  0.0001654          3.6                      3.7
resistors        relative error of R2 against R1                    0.007406           7.6                      7.6
===============  =================================================  =================  =======================  =====================

Results
-------

The percentiles at 0.135% and 99.865% are three sigma either side of a normal distribution.

============================  ====  =======  =====  =======  =======  =======
Figure                        Unit  Mean     Sigma  0.135%   50%      99.865%
============================  ====  =======  =====  =======  =======  =======
Output at code 16, 27 C       mV    499.526  3.921  487.873  499.625  510.563
V(85 C) - V(27 C) at code 16  mV    0.123    0.778  -2.012   0.149    2.119
============================  ====  =======  =====  =======  =======  =======

=========================  =============================  =====  ======  ======  ======  ======  =======
Trim mode                  Figure                         Unit   Mean    Sigma   0.135%  50%     99.865%
=========================  =============================  =====  ======  ======  ======  ======  =======
one reading at 27 C        Ladder code                           16.21   1.59    11.35   16.00   21.00
one reading at 27 C        Trimmed output - 500 mV, 27 C  mV     0.018   0.713   -1.388  0.001   1.375
one reading at 27 C        Box TC, -40 to 85 C            ppm/C  22.233  15.458  3.380   18.308  77.976
one reading at 27 C        Largest error, -40 to 85 C     %      0.263   0.124   0.025   0.251   0.661
readings at 27 C and 85 C  Ladder code                           16.06   2.74    8.34    16.00   24.00
readings at 27 C and 85 C  Slope code                            7.79    2.85    1.00    8.00    15.00
readings at 27 C and 85 C  Trimmed output - 500 mV, 27 C  mV     -0.024  0.719   -1.468  0.007   1.387
readings at 27 C and 85 C  Box TC, -40 to 85 C            ppm/C  6.528   2.799   3.294   5.808   18.083
readings at 27 C and 85 C  Largest error, -40 to 85 C     %      0.164   0.076   0.024   0.163   0.337
=========================  =============================  =====  ======  ======  ======  ======  =======

=========================  ==============  ==============  ===========================
Trim mode                  Above 25 ppm/C  Above 60 ppm/C  Above 0.4% over temperature
=========================  ==============  ==============  ===========================
one reading at 27 C        35.8%           2.2%            13.9%
readings at 27 C and 85 C  0.0%            0.0%            0.0%
=========================  ==============  ==============  ===========================

3 parts were refused:

=========================  ==========================  =====
Trim mode                  Reason                      Parts
=========================  ==========================  =====
readings at 27 C and 85 C  slope code outside 0 to 15  3
=========================  ==========================  =====

Against the transistors
-----------------------

doc/tc_mismatch.rst gives 30 samples of the first mode and 30 of the second, trimmed and read over temperature in the same way with every device of the kit's mismatch models on. The sampling error is that of the samples' mean and sigma.

========================  =========================  =====  ===========  ==============
Figure                    Trim mode                  Model  Transistors  Sampling error
========================  =========================  =====  ===========  ==============
Box TC (ppm/C), mean      one reading at 27 C        22.23  21.00        3.14
Box TC (ppm/C), sigma     one reading at 27 C        15.46  17.22        2.26
Box TC (ppm/C), mean      readings at 27 C and 85 C  6.53   4.32         0.22
Box TC (ppm/C), sigma     readings at 27 C and 85 C  2.80   1.22         0.16
Largest error (%), mean   readings at 27 C and 85 C  0.16   0.15         0.01
Largest error (%), sigma  readings at 27 C and 85 C  0.08   0.08         0.01
========================  =========================  =====  ===========  ==============

Box TC by one reading at 27 C: mean within twice the sampling error and sigma within twice the sampling error. Box TC by readings at 27 C and 85 C: mean outside twice the sampling error and sigma outside twice the sampling error. Largest error by readings at 27 C and 85 C: mean within twice the sampling error and sigma within twice the sampling error.

Before trim the model's sigma at code 16 is 3.92 mV against 10.86 mV of the transistors. The terms are sized on the TC alone, and the kit's mismatch in the ladder, the buffer and the other devices moves the output at 27 C without a term of its own here, which the trim removes.

.. image:: trim_yield_tc.png

.. image:: trim_yield_error.png
