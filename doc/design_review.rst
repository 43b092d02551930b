Design review
=============

Each row below is a fault found in the design, with its failing case, the fix and the row, test
or run that covers it. Findings 1 to 14 were worked by arithmetic from the plan and the kit's model
cards before the first circuit. Findings 15 to 22 come from runs of the first circuit at crossings
of the specification's ranges and under mismatch over temperature, 23 to 27 from the plan as
changed after them, and 28 to 31 from the change to the core (start-up, amplifier bias,
compensation, mirror degeneration and bipolar count), read against the specification and the plan
alone. Rows marked open are on ``signoff/pending``.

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
     - In the first circuit Q1 was 8 and Q2 64 separate npn13G2 instances, which brought the
       bipolar share to about 4.9 mV. Q1 and Q2 are now 24 and 192 separate units (finding 18).
     - untrimmed_mismatch (30 samples, trim bench). The spread of the temperature coefficient under
       mismatch is recorded by make tc-mismatch, make tc-split and make trim-yield.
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
     - tempco at every corner (tc bench). The model bench fits rhigh and rppd in R1 from block runs.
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
     - model_agreement (model bench, 0.1719 to 0.3949 mV at the four corners in the CI run of
       bb5172e)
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
     - The flow script constrains the decoder with a virtual clock and input and output delays,
       and fails when an input or output is untimed.
     - decoder_setup_slack and decoder_hold_slack (flow bench)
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
     - A codes bench steps through all 42 taps of the ladder's two windows on the transistor
       ladder, buffer and decoder at tt.
     - trim_code_error (every tap within 0.5 mV of V(16) (184 - 10 w + code)/200)
   * - 15
     - At ff MOS, 1.32 V, -40 C with wcs passives the first circuit's start-up became a limit cycle
       (33 to 370 mV, 10 us period), and the tc bench there read 190 to 290 mV from -40 to -15 C.
       The amplifier, biased from the core current, lost its slew with the current it restored,
       and the start-up's 1/1 pull-down overrode it.
     - serious
     - The amplifier's bias diode gets a floor of 40 rhigh units (12 MOhm) from vdd beside M_AMP,
       now an eighth of M_A. MP_HOLD goes, and MN_PULL is 0.15/10, too weak to override the
       second stage. The output now rises without overshoot at that crossing (doc/crossings.rst).
     - corner ff_wcs_cold in signoff/divot.toml, where every row runs; startup_dip
   * - 16
     - At ss MOS, 1.32 V, -40 C one of 30 mismatch samples never settled, and the other 29 dipped
       to 41 to 194 mV after a 640 to 720 mV peak.
     - serious
     - As 15.
     - startup_time_mismatch_cold_high_supply and startup_dip_mismatch_cold_high_supply (30 samples)
   * - 17
     - Every start-up overshot to 560 to 700 mV and the core current nearly collapsed after it.
     - serious
     - As 15. The startup bench prints the first peak, the overshoot and the lowest output after
       the output first reaches 465.2 mV.
     - startup_dip, startup_dip_mismatch, startup_dip_mismatch_cold (at least 400 mV)
   * - 18
     - The trimmed TC under mismatch at tt had a mean of 33 ppm/C and a sigma of 32 ppm/C (4 of 30
       above 60 ppm/C, worst 157) against 2.4 ppm/C on nominal devices. The split by group gave
       23 ppm/C of sigma from the npn13G2 units and 17 from the core mirror.
     - serious
     - Q1 and Q2 are 24 and 192 units, and M_A, M_B and M_O have source degeneration (finding 29).
     - make tc-mismatch and make tc-split (doc/tc_mismatch.rst, doc/tc_split.rst, and the first
       circuit's records beside them)
   * - 19
     - The bandgap loop kept 51.4 to 53.5 degrees at the hot crossings and 53.1 at ff_hot on the
       schematic, before extraction adds capacitance. Its nulling resistor of 11 units put a zero
       below the vg pole and left a gain shelf near 0 dB up to 500 kHz.
     - serious
     - The degenerated mirror cuts the loop gain by about 12 dB, so Cc is 45 um square (3 pF) and
       Rz 5 units, near 1/gm of the second stage. Margins are 76.7 to 86.2 degrees at the 13
       crossings on the schematic (make crossings on eeb6661).
     - bandgap_loop_margin_kept (55 degrees, every corner), bandgap_loop_margin_slow_hot,
       bandgap_loop_margin_fast_hot_low_supply, and the core's own row on the extracted core
   * - 20
     - At ss MOS, 1.08 V, -40 C with bcs passives the vref bench stopped with a timestep too small
       at a Q1 unit under the 1 uA sink.
     - minor
     - The sink now ramps with the supply, and every bench runs a stopped transient again with its
       step limited to 0.1 us (doc/failures/sink-at-zero-supply.md,
       doc/failures/startup-sense-diode-timestep.md). Every bench gives its figure there with both
       loads.
     - make crossings on eeb6661 (doc/crossings.rst)
   * - 21
     - The core, mirror and start-up schematics were written by a script from a parameter set.
     - minor
     - They are drawn xschem schematics with instance arrays for the units. Only the ladder is
       generated, by its committed script.
     - No check covers the drawn leaves. tests/test_ladder.py checks that the committed ladder is
       the one its script writes.
   * - 22
     - Failure notes named run folders of the machine.
     - minor
     - A note names the bench or make target and the commit that shows the failure.
     - reading doc/failures/
   * - 23
     - With a gain of 4.2 from dVBE to vref, the npn13G2 area error explains 28 to 33 ppm/C of the
       46 ppm/C slope sigma, so more units alone would not reach the aim.
     - serious
     - The spread was split by group before sizing (doc/tc_split_first_circuit.rst), and both the
       bipolar array and the mirror were changed.
     - make tc-split on the first circuit and on the current one
   * - 24
     - With 24 and 192 units VBE falls to about 0.53 V and steepens, so R2/R1 must be refitted or
       the TC at tt reaches 100 ppm/C and the untrimmed reading 486 mV.
     - serious
     - R2A and R2B were 67 units of 0.5 x 15.83 um, R1 7 such units and 2 rppd units of
       0.5 x 13.5 um, fitted on temperature sweeps at tt, ss_cold and ff_hot. R2A and R2B are now
       64 such units and a slope string, of which code 8 keeps the same 67 units
       (doc/sink_and_slope_trim.rst).
     - tempco, output_in_trim_range, untrimmed_mismatch
   * - 25
     - Magic writes only le and we for an npn13G2, so the extracted units would run with the
       kit's default selft=1, six times slower and at other operating points.
     - serious
     - layout/core_netlist.py adds selft=0 to every extracted npn13G2 and drops the shorted dummies,
       and signoff/divot.toml signs off that netlist. At tt the first circuit's extracted core settled
       at 500.22 mV against 500.16 mV on its schematic (bgr_loop bench of signoff/divot_core.toml,
       before commit 98ee701).
     - the extracted rows of signoff/divot.toml and signoff/divot_core.toml, and their run times
   * - 26
     - The plan's count of CI runs was half of what the configuration runs.
     - minor
     - Run times are kept bench by bench, from the CI run, in doc/signoff.md.
     - No check covers it.
   * - 27
     - The accuracy budget assumed a better mirror and amplifier than the kit gives.
     - minor
     - The budget is restated in the plan, and the trim range still holds.
     - untrimmed_mismatch
   * - 28
     - With MN_PULL at 0.15/10 the second stage absorbs the pull with a few mV at the amplifier's
       input, so while hold is high the loop can settle in a low-current state where offset and
       pull balance. By arithmetic about 10% of mismatch samples have such a state at ss_cold.
     - serious
     - MN_KICK (0.15/60) draws some tens of nA from vb while hold is high. An error at the
       amplifier's input is one the amplifier cannot hold against. Start-ups from a 1 ms ramp with
       3 mV of forced offset at tt and ss_cold settled before the kick was added. The 30-sample
       start-up rows run on the circuit with the kick in CI.
     - startup_time_mismatch, startup_time_mismatch_cold, startup_time_mismatch_cold_high_supply
       and their dip rows; make crossings (30 samples at the two crossings with the lowest dip)
   * - 29
     - The change claimed that the degenerated mirror's ratio error stays flat over temperature.
       It does not: I R stays near 108 mV at every corner, since the current is a bandgap voltage
       over rhigh, so Id/gm + I R rises from 143 to 164 mV. The cut is 3.8 times, and the kit's
       1.85% mismatch of a 0.5 um rhigh unit then dominates the pair.
     - minor
     - The note is corrected, and the source resistors are 2 um wide (0.5 x 15.83 um units
       replaced by 2 x 67.4 um of the same resistance), which the same arithmetic puts at 1.8
       instead of 7.8 ppm/C per pair.
     - make tc-split (the mirror group includes its source resistors)
   * - 30
     - At ff MOS, 1.32 V, -40 C with bcs passives the output fell to 450.7 mV after first reaching
       465.2 mV, yet mismatch start-ups ran only at slow corners.
     - minor
     - No circuit change for it; make crossings runs 30 mismatch start-ups at the two crossings
       with the lowest dip.
     - make crossings (doc/crossings.rst)
   * - 31
     - The TC at tt was 5.3 ppm/C against the plan's aim of under 5, and one R2 unit moves the slope
       by 24 ppm/C, so the count is no fine knob.
     - minor
     - None yet: the extracted core reads 2.8 ppm/C at tt. A fractional R2 unit would leave the
       rppd length for the curvature alone.
     - tempco at tt

Review of the signed-off macro
------------------------------

Every row of the specification was met and signed off on the extracted core (fresh clone of
e78f9c4, SIGNOFF PASS on both configurations). These cases come from runs in conditions that no
row held, and from reading the schematics and the scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - With a 1 uA sink the tc bench read 62.8 ppm/C at tt, 86.0 at ss_cold, 44.9 at ff_hot and
       108.7 at ff_wcs_cold, against 3.2 to 40.2 with no sink. The follower's shift (20.7 to
       28.0 mV) is n Vt times a function of the sink over the tail, and the tail grew with
       temperature more slowly than T.
     - serious
     - The tail's bias diode is fed half by M_BUF and half by eight npn13G2 units on va, whose
       current dVBE/R1 grows faster than T, so the sum grows about as T and the shift is flat.
     - tempco_sink, every corner
   * - 33
     - A part trimmed with no sink and then loaded with 1 uA sat 21 to 28 mV high, and a part
       read under its sink broke the ladder's ratio form by up to about 2 mV at the end codes.
     - serious
     - A sink window ten units lower and a trim from two readings under the application's sink.
     - trimmed_output_sink, trimmed_mismatch_sink
   * - 34
     - After one trim at 27 C the TC under mismatch had a sigma of 15.1 ppm/C and a worst sample
       of 67.1 ppm/C (make tc-mismatch on 726edde), and 2.2% of 1000 model parts lay above
       60 ppm/C. The ladder scales the PTAT and CTAT terms alike, so each part keeps its slope
       error.
     - serious
     - A second trim mode: a slope code on R2, read at 27 C and 85 C. The first mode stays the
       specification's.
     - tempco_two_temperature_trim; make tc-mismatch and make trim-yield with both modes
   * - 35
     - divot_buffer.sch was a label-only sheet, and the datasheet said that a change of code
       while the macro runs was not simulated, though the codes bench steps the code every 20 us.
     - minor
     - The buffer is drawn with wires and a reason beside each size; the datasheet's sentence
       and its codes figure come from the codes bench.
     - reading the schematic; trim_code_error
   * - 36
     - CI and the set-up script took a default kit location of one machine, and the synthesis
       fixed Yosys's scratch folder to one path.
     - minor
     - PDK_ROOT comes from the environment and CI stops with a message when it is missing; the
       scratch folder is the environment's, refused when too long for abc.
     - .ci/run

Review of the change for the sink and the slope trim
----------------------------------------------------

The change of doc/sink_and_slope_trim.rst (the buffer's bias, the trim under a sink and the
slope trim) was read against the specification and the plan alone, with cases worked by
arithmetic from the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 37
     - Under a sink the tap must sit near 500 mV - S (475 mV at tt), so codes 0 to 31 reach only
       parts that read up to about 518 mV with no sink. A part at +27 mV needs code -3.6, and
       about 10% of parts (21 to 26% at ss) would be refused, so trimmed_mismatch_sink fails.
     - serious
     - The ladder gets ten more taps at units 174 to 183 of the same string and a pin trim_sink
       that moves the window of 32 taps down by ten units. Together the windows reach parts from
       about 458 to 553 mV with S of 19 to 31 mV.
     - trimmed_mismatch_sink; tests of divot.trim at 527 and 540 mV
   * - 38
     - A slope code that takes back a PTAT error moves the level the same way as the error, so
       the level sigma grows from 10.7 to 12.5 mV, and a part at 542 mV with a PTAT tilt needs
       ladder code -1 after its slope code (0.03 to 0.08% of parts).
     - minor
     - None: the procedure refuses a ladder code outside the bus after the slope code.
     - tests of divot.trim (a part refused after its slope code)
   * - 39
     - The slope code's reach about code 8 (doc/sink_and_slope_trim.rst, As built) is shorter on
       one side. At a corner whose own slope is 36 to 43 ppm/C, only 1.0 to 1.4 sigma of reach is
       left on the short side.
     - minor
     - None in the circuit: the second mode is a production trim at tt, whose constants are
       characterised there. The datasheet states the reach at tt and lists the corners as a miss.
     - make slope-constants (at tt); the datasheet's misses
   * - 40
     - The ladder's half step alone is up to 0.27% of 500 mV, so the aim of +/-0.2% over
       temperature at 3 sigma is not reachable by the level trim's resolution.
     - minor
     - The aim is restated in the datasheet as the total error that make trim-yield records.
     - make trim-yield (total error over -40 to 85 C), tc_two_temperature's total_error_pct
   * - 41
     - Above code 16 the sink trim extrapolates, so its error reaches about three times a
       reading's error at code 31; the level a carries the buffer's offset in S; a non-finite
       reading passes a comparison and fails later in round().
     - minor
     - The note is corrected, and the procedure refuses a missing or non-finite reading before any
       arithmetic.
     - tests of divot.trim (NaN and inf in each position, both modes)
   * - 42
     - With both trims, sink readings taken at slope code 8 before the slope code is set move by
       up to 11 mV, 2.2% of 500 mV.
     - minor
     - The slope code is set first and the sink readings are taken at it.
     - the datasheet's procedure
   * - 43
     - Each sink session needs three readings, not one, and the second mode's ten samples add
       about 3.5 minutes on 8 cores; on 2 cores the run would exceed 30 minutes.
     - minor
     - Ten samples kept, as the least that the row's purpose allows; run times are recorded.
     - the CI run's time
   * - 44
     - At x = 0.9 the exponent of the follower's shift function is 1.04, not 1.07, so the tail
       should grow as T to the power 0.96 to 1.04.
     - minor
     - None: the first runs already show the shift flat within 1 mV.
     - tempco_sink

The same reading found sound: Q_TAIL's headroom at ss_cold (VBE 0.65 V, collector at 0.6 V or
more, Ic within 0.6% from Vce 0.2 to 1.3 V), its base load on va (beta 208 to 380), the buffer's
tail room with a 1 uA sink at ss_cold (0.114 V), the buffer loop (no sink is the worst case), the
bandgap loop with about 30 fF more on va, the switches' on-resistance (0.74 to 1.0 kOhm at 1 by
0.13 um) and leakage, the short units' end resistance (code 8 gives 67.03 units), the second
mode's signs, and the decoder's sequences.

Review of the noise, the matching and the repository
----------------------------------------------------

These cases come from a .noise run from the settled state at tt (code 16, 10 pF), from reading
the core's drawing and the rule script, and from reading the repository as a new colleague would.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - The output noise had no testbench: 101.5 uVrms from 0.1 to 10 Hz and 342 uVrms from 10 Hz
       to 100 kHz at tt, with the amplifier's PMOS loads ranked first and its pair second.
     - serious
     - A noise testbench from the settled state at every corner, under its own row of 30 uVrms,
       and a check that the kit's rhigh and rppd give 4kTR in .noise. The row is not met. With
       each device's generators summed, the core mirror gives about 31 uVrms and the buffer about
       15 uVrms, so the output stays near 35 uVrms however large the amplifier is made, and the
       amplifier at 9 and 16 times its gate area gave 47.9 and 42.9 uVrms at tt.
     - noise_low_band (open); tests/test_resistor_noise.py;
       doc/failures/noise-floor-mirror-and-buffer.md
   * - 46
     - Every amplifier larger than the present one sent the ff_hot operating points of the
       settled testbenches to a DC state with vref near 51 mV. Newton never converges at ff_hot
       from nodesets below about 0.5 V on an npn13G2 base, and the fallback of gmin stepping can
       land in that state, which with DC supplies holds for up to 1 ms with the present amplifier.
     - serious
     - The start-up's wake path leaves no low DC state (findings 54 to 60), and the settled
       testbenches start every bipolar transistor off in their operating points' first
       iterations, so Newton converges at ff_hot in seconds from the nodesets.
     - restart and kick_restart at every corner; the settled check of every settled testbench
       at ff_hot; doc/failures/fast-hot-operating-point-low-state.md
   * - 47
     - The input pair's outer fingers sat 0.6 um from the diffusion's end, and the loads were
       single fingers side by side at 1.5 and 11.9 um from the n-well's edge. The kit's models
       leave out stress and well proximity, so no testbench sees the offset this gives, which
       reaches vref about 4.2 times over.
     - moderate
     - The pair is A B B A between dummies on their own diffusion, its outer fingers 3.2 um from
       the ends. The loads are A B B A in 0.5 um fingers between dummies, in the middle of the
       well, every finger 2.15 and 2.50 um from its bottom and top edges. MP_STAGE2 is split into
       0.5 um fingers too, so that it runs at the loads' current density (vref 499.59 mV at tt,
       against 499.62 mV before and 500.36 mV with 1 um fingers).
     - the drawing and LVS (signoff/divot_core.toml); no model term sees it
   * - 48
     - The rule script took a merged pSD Activ strip that touches one contact for a tie. The
       array's row strips were contacted only at their ends, so collectors lay up to 48 um from
       a contact.
     - serious
     - The script measures to the contact cuts, and every joint of each row strip has a contact
       onto the emitter rail. The worst N+ is 3.5 um from a contact.
     - latchup_tie_distance; tests/test_rules.py (a long strip contacted at its ends); the
       planted fault array_strip_contacts_left_out
   * - 49
     - A trim reading taken over about 1 kHz carries about 150 uVrms, 0.45 mV at 3 sigma, and
       neither the trim testbench nor trim-yield included it.
     - minor
     - The procedure reads the mean over one second through at most 10 Hz, and make trim-yield
       draws each reading's noise from the noise testbench's 0.1 to 10 Hz figure at tt.
     - make trim-yield (doc/trim_yield.rst); tests of records/trim_yield.py
   * - 50
     - The datasheet gave neither the supply rejection over frequency nor the start-up overshoot
       away from its three corners, which reaches 76 mV at ff_wcs_cold and more under mismatch.
     - minor
     - A psrr_ac testbench from 100 Hz to 10 MHz, and 30 start-up samples at every corner of the
       configuration, both run by make datasheet-plots.
     - make datasheet-plots (doc/datasheet.rst)
   * - 51
     - The repository was grouped by file type: one testbench lay in four folders, the
       interactive ngspice lived in the trim testbench, the ladder's ratio and the temperature
       grid were typed in four files each, and the README carried the datasheet's tables again.
     - minor
     - Folders by job (divot/ the trim alone, sim/ the runner, benches/ each deck beside its
       Python, model/, layout/, decoder/, records/), each shared fact written once, and a README
       of about two screens.
     - pytest, and the planted faults after the move
   * - 52
     - C_HOLD and the loads had no reason given for their sizes, and the comments and failure
       notes carried fix histories and runs that the repository does not hold.
     - minor
     - Reasons beside the devices; failure notes in one form (symptom, cause, fix) naming the
       testbench or target and the commit.
     - reading the schematics and doc/failures/
   * - 53
     - The fix of finding 47 left device A with both outer fingers of the pair and of the loads,
       their dummies on separate diffusions, so A's fingers lay 4.1 um (pair) and 10.1 um (loads)
       of poly from the next gate against 0.6 um inside, with 1/(SA+L/2) + 1/(SB+L/2) of 0.321
       against 0.253 per um on the pair and 0.101 against 0.079 on the loads. The schematic also
       gave the loads and the pair one finger and MP_STAGE2 eight, against the two, two and
       sixteen drawn, so every run on the schematic simulated other finger widths.
     - moderate
     - Cross units: one finger of each device on its own diffusion between two dummy gates, A B
       and B A in turn, so every finger of the pair lies 3.2 and 5.8 um from its diffusion's ends
       and every load and MP_STAGE2 finger 9.2 and 17.8 um. The loads take two rows in the middle
       of the n-well, MP_STAGE2 is folded round them, and the core is 162.37 um wide instead of
       237.30. The schematic takes the drawn w and ng and the dummies that join a drain to
       itself.
     - LVS (signoff/divot_core.toml) for the dummies; the finger counts and distances by reading
       the drawing (doc/working.rst); no model term sees the distances

Review of the start-up at full supply
-------------------------------------

The wake path of doc/startup_full_supply.rst was read against the specification and the plan
alone, with cases worked by arithmetic. Its findings were then run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 54
     - At ss_cold, and at ss MOS, 1.32 V, -40 C, MP_WAKE turns off at 20 to 50% of the threshold
       current, inside the range where a few mV of offset holds a false state. A sample whose
       offset points the wrong way could then settle with hold high and the path regulating
       stage 1 against the pair.
     - serious
     - None in the circuit. The path only adds current in the start direction, and while hold is
       high MN_KICK's draw from vb still breaks the offset states as it did before. The restart on
       30 samples at ss_cold came back in 59.3 to 91.1 us after 20 uA into vg and 21.5 to 34.9 us
       after the PMOS pull, and at ff_hot in 13.9 to 17.0 and 5.3 to 11.8 us. At ss MOS, wcs
       passives, 1.32 V, -40 C, 30 samples came back in 25.0 to 54.7 and 13.2 to 29.0 us (the
       restart testbench at that crossing, run once on the circuit of 4571237).
     - restart_mismatch and kick_restart_mismatch (30 samples at ss_cold and ff_hot);
       startup_time_mismatch_cold_high_supply and startup_dip_mismatch_cold_high_supply
   * - 55
     - At ff_hot sense is a VBE of 0.49 V against stage1_a near 1.0 V, so MP_WAKE is on in
       operation and the path never ends by itself; the note said it did at every corner.
     - moderate
     - The note is corrected: MN_WAKE alone ends the path at ff_hot, and MN_WAKE passes 0.9 pA
       there in operation (a 100 us start-up transient of the macro on be62493). The restart's
       overshoot at ff_hot is given (peak 650 to 734 mV over 30 samples); the 10 us ramp shows
       none.
     - kick_restart_mismatch (its peak figure); startup_final_output and startup_dip at ff_hot
   * - 56
     - At ff_wcs_cold the ramp's overshoot grew from 77 to 110 mV, towards the peaks after which
       the first circuit cycled, and the path's staying on through most of the rise was named as
       the likelier cause than the lift.
     - moderate
     - Scratch runs of the startup testbench with the same wake path and 24, 12 and 8 lift
       devices gave 77, 110 and 137 mV, so the lift sets the overshoot. Twelve devices are kept
       for the restart time at ss_cold (finding 57).
     - startup_dip_mismatch and startup_time_mismatch (30 samples at every corner, ff_wcs_cold
       among them)
   * - 57
     - The restart at ss_cold after 20 uA into vg takes 73 us nominal, so a few sigma of the
       path's current leaves little of the 100 us.
     - moderate
     - Measured on 30 samples: 59.3 to 91.1 us, sigma 7.4 us. Most of it is the wait for hold
       through the lift (about 15 us) and the ordinary slow start at ss_cold, not the path's
       current. The row holds on every sample, with its margin stated here.
     - kick_restart_mismatch at ss_cold
   * - 58
     - The leakage of MN_PULL at ff_hot was doubted (a few mV on a 0.3 V threshold), and MN_WAKE
       was estimated at 30 to 300 pA, up to 1.7 mV at vref at the hot end.
     - minor
     - Measured in operation at ff_hot: hold at 8.9 mV, MN_PULL 2.0 nA, MN_WAKE 0.88 pA; under
       5 fA at tt, ss_cold and ff_wcs_cold. No offset of note comes from the path.
     - tempco and model_agreement at ff_hot
   * - 59
     - The note's offset arithmetic for a thin-oxide switch was low: 1.9 nA out of 31 nA is
       about 2.5 mV at the amplifier's input and 10 mV at vref, not a millivolt.
     - minor
     - The note is corrected.
     - none needed
   * - 60
     - No overshoot after a restart, no settling time of the ramp at ff_wcs_cold, no run at ss MOS,
       1.32 V, -40 C and no mismatch run were given.
     - minor
     - The restart and supply-dip testbenches print the peak after each disturbance, the startup
       testbench gives the ramp's settling at every corner, and CI runs the restart on 30 samples
       at ss_cold and ff_hot and the start-up on 30 samples at every corner and at ss_cold with
       1.32 V.
     - restart, kick_restart, supply_dip_zero, supply_dip_low, slow_ramp (every corner); the
       mismatch rows above
