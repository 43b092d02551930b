Crossings
=========

Made by ``make crossings`` on commit eeb6661, on the schematic netlists. Each crossing ran vref, startup, bgr_loop, buf_loop and psrr once on nominal devices, tc where the passives are crossed, and startup on 30 mismatch samples at the two crossings with the lowest output after first reaching 465.2 mV, at the crossing's supply and, for the rows that name it, at 1.32 V. The limits are the specification's: 465.2 to 543.4 mV for vref, 100 us for the start-up, 50 degrees for either loop (55 kept for the bandgap loop), 40 dB of PSRR, 60 ppm/C, and 400 mV for the lowest output after first reaching the trim range. An empty cell or 'not run' is a bench that gave no figure there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref, no sink (mV)
     - vref, 1 uA sink (mV)
     - start-up (us)
     - lowest after 465.2 mV (mV)
     - bandgap loop (deg)
     - buffer, no sink (deg)
     - buffer, 1 uA sink (deg)
     - PSRR (dB)
     - TC (ppm/C)
   * - ss_hot_low
     - 502.543
     - 535.199
     - 51.03
     - 465.262
     - 80.72
     - 81.5
     - 82.0
     - 49.8664
     - not run
   * - ff_cold_high
     - 500.224
     - 517.689
     - 14.11
     - 468.161
     - 81.05
     - 80.45
     - 80.78
     - 52.2094
     - not run
   * - ff_cold_low
     - 499.568
     - 517.374
     - 18.45
     - 465.504
     - 79.3
     - 80.55
     - 80.83
     - 50.6821
     - not run
   * - ff_hot_low
     - 498.653
     - 519.64
     - 20.86
     - 465.621
     - 76.71
     - 79.71
     - 79.84
     - 44.0707
     - not run
   * - ss_cold_high
     - 501.579
     - 528.899
     - 36.88
     - 465.402
     - 85.22
     - 82.43
     - 83.08
     - 73.2986
     - not run
   * - ss_bcs_cold
     - 502.967
     - 521.133
     - 28.31
     - 465.487
     - 80.26
     - 80.59
     - 80.87
     - 60.5149
     - 20.747
   * - ss_bcs_hot
     - 501.664
     - 523.043
     - 29.49
     - 465.39
     - 77.63
     - 79.8
     - 79.92
     - 48.9111
     - 20.747
   * - ff_wcs_cold
     - 498.851
     - 525.618
     - 15.26
     - 470.011
     - 86.24
     - 82.3
     - 82.97
     - 51.7144
     - 39.838
   * - ff_wcs_hot
     - 500.034
     - 531.996
     - 34.97
     - 465.314
     - 80.57
     - 81.41
     - 81.97
     - 44.1173
     - 29.718
   * - sf_cold
     - 500.672
     - 523.571
     - 32.82
     - 465.234
     - 82.25
     - 81.57
     - 82.02
     - 62.9078
     - not run
   * - sf_hot
     - 500.403
     - 527.303
     - 36.14
     - 465.241
     - 79.4
     - 80.65
     - 80.98
     - 49.1502
     - not run
   * - fs_cold
     - 498.662
     - 521.454
     - 25.6
     - 465.378
     - 81.97
     - 81.71
     - 82.13
     - 51.8273
     - not run
   * - fs_hot
     - 498.466
     - 525.334
     - 30.37
     - 465.214
     - 78.97
     - 80.78
     - 81.06
     - 44.4441
     - not run

Start-up on 30 mismatch samples
-------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Runs
     - Least
     - Greatest
   * - fs_hot
     - startup_time
     - 60
     - 21.48
     - 34.24
   * - fs_hot
     - startup_dip
     - 60
     - 444.298
     - 465.609
   * - fs_hot
     - startup_final_output
     - 30
     - 481.438
     - 518.173
   * - sf_cold
     - startup_time
     - 60
     - 18.36
     - 39.94
   * - sf_cold
     - startup_dip
     - 60
     - 440.912
     - 467.795
   * - sf_cold
     - startup_final_output
     - 30
     - 484.71
     - 518.556
