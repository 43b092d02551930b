Design review
=============

Findings 1 to 11 come from the review of the plan, each with a failing case worked by arithmetic
and from the kit's model cards; a second reading of the plan added findings 12 to 14.
The table keeps each finding, the fix in the design, and the row or run of ``signoff run
signoff/divot.toml`` that covers it. Rows marked open are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Every npn13G2 instance draws its area with its own 10% sigma, whatever its Nx. One Q1 against
       eight Q2 units gives about 13 mV of output sigma, and 30 samples leave the trim range about
       one time in three. The error is PTAT and tilts the temperature coefficient too.
     - serious
     - Q1 is 8 and Q2 is 64 separate npn13G2 instances in divot_core, which brings the bipolar share
       to about 4.9 mV.
     - untrimmed_mismatch (30 samples, trim bench). The spread of the temperature coefficient under
       mismatch comes with the model and is open.
   * - 2
     - The core mirror shared too little gate area with a large buffer tail on vg, so the
       mirror matched to about 1.6% and the output sigma reached 17 mV.
     - serious
     - M_A, M_B and M_O have at least 80 um2 of gate each. M_AMP and M_BUF are small, and the
       buffer's tail has its own bias diode.
     - untrimmed_mismatch
   * - 3
     - The bandgap loop's second pole sat near twice the unity gain, under a plain Miller
       capacitor whose right-half-plane zero fell on that pole, for 25 to 40 degrees of margin.
     - serious
     - The Miller capacitor has an rhigh nulling resistor above 1/gm of the second stage, and the
       vg pole is kept well above the unity gain.
     - bandgap_loop_phase_margin at every corner (bgr_loop bench, Tian probe at vg)
   * - 4
     - The rppd share was placed in R2, which bends the output further the wrong way
       (17 ppm/C all rhigh, 22 ppm/C with 10% rppd in R2, first-order model).
     - serious
     - The rppd share is in R1, the resistor that sets the bipolar current. R2 and the ladder are
       plain rhigh.
     - tempco at every corner (tc bench). The model's fit of the share is open.
   * - 5
     - A buffer tail on vg shared the mirror's moderate inversion and ran out of its 0.13 V of
       room at ss_cold, so a 1 uA sink carried the output to the top of the window.
     - serious
     - The tail has its own PMOS bias diode in weak inversion, fed from M_BUF through an NMOS
       copy inside divot_buffer.
     - output_in_trim_range with a 1 uA sink and buffer_phase_margin with a 1 uA sink, every corner
   * - 6
     - With a few millivolts of offset the zero-current state holds up to 0.44 of the working
       current at tt and 0.58 at ss_cold, and CI ran start-up on nominal devices only.
     - serious
     - The start-up releases on a copy of the core current against a VBE across rhigh, and a
       lift of long PMOS devices gated by that copy holds the start-up on while the copy is
       near zero, so the zero-current state is no DC solution. Start-up also runs on 30
       mismatch samples.
     - startup_time at every corner, startup_time_mismatch, startup_time_mismatch_cold
   * - 7
     - A reading of 462.5 mV passed the planned window and gave code 32.2, which wraps to 0, and
       readings from 540 to 543.5 mV were refused though they can be trimmed.
     - serious
     - The trim range is the set of readings that codes 31 and 0 bring to 500 mV, 465.2 to
       543.4 mV, and the trim procedure refuses any other reading.
     - tests/test_trim.py (465.1, 465.2, 543.4 and 543.5 mV), trimmed_mismatch
   * - 8
     - The kit shifts each resistor by one of its own sigmas in a mismatch run, so small ladder
       segments against a large base put the ratio form 1.4 mV off at codes 0 and 31.
     - minor
     - The ladder is 215 identical rhigh units, and R1 and R2 are built of identical units.
     - trimmed_mismatch, trim_code_error
   * - 9
     - M_A's drain follows VBE over temperature while M_O's stays near 0.5 V, so the mirror
       ratio drifts by more than the model's 1 mV unless the Early voltage is high.
     - minor
     - The model fits the mirror ratio against the drain-voltage difference.
     - open: model_agreement, with the model
   * - 10
     - A 1 uA sink moves the output by about 23 mV, and the plan did not say at which load the
       accuracy rows are taken.
     - minor
     - Accuracy rows are taken with no sink. The vref bench prints the load regulation.
     - output_in_trim_range at both loads, load_reg_mv in the vref bench
   * - 11
     - The decoder is combinational, so without a virtual clock the timer finds no path and
       the slack rows print nothing.
     - minor
     - The flow script is to constrain the decoder with a virtual clock and input and output
       delays, and to fail when no path is timed.
     - open: decoder_setup_slack and decoder_hold_slack, with the flow
   * - 12
     - The start-up rows only ask for settling within 1% of the final value. A sample held in a
       false state near 250 mV, or an output stuck at 0 V, settles to that value and passes.
     - serious
     - The startup bench takes the final value as the mean of the last 10 us and reports it
       with its drift over the 20 us before. Own rows require the final value inside the trim
       range and a drift within 0.5 mV, so the 1% band is measured around a working output.
     - startup_final_output (every corner and 30 samples), startup_final_drift
   * - 13
     - A start-up reference of VBE/R2 gives a threshold of 0.49 of the working current at
       -40 C, below the false state's 0.52, while one scaled to the current at 27 C reaches 0.90
       in the cold and fights normal operation. Mismatch start-up ran at tt only.
     - serious
     - The threshold is set near 0.62 of the working current at 27 C, from a copy of the core
       current against VBE across rhigh, which gives about 0.75 at -40 C and 0.5 at 85 C. The
       30 start-up mismatch samples also run at ss_cold.
     - startup_time_mismatch_cold (30 samples at ss_cold)
   * - 14
     - No row measures the trim span or its steps, so two switches exchanged between sel and the
       taps pass every row while a part is trimmed 70 mV off.
     - serious
     - A codes bench steps all 32 codes on the transistor ladder, buffer and decoder at tt.
     - trim_code_error (every code within 0.5 mV of V(16) (184 + code)/200)
