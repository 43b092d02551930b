Rated sink and slope trim
=========================

This note gives the change to the buffer's bias and the second trim mode over temperature. Both
change the architecture, so they are reviewed before they are built. The figures marked
"first runs" come from scratch runs of the schematic on the commit e78f9c4 netlists, with the
change typed into a copy of the leaf netlists (tc bench, nominal devices).

Buffer bias that follows absolute temperature
---------------------------------------------

The five-transistor follower (pair and mirror at K = 2) moves its output by

    shift = n Vt ln(2 (1 + x) / (2 - x)),   x = I_sink / I_tail

which is about 1.5 n Vt x for a small sink and grows faster as x nears 1. The shift is flat over
temperature when I_tail grows as T to the power 1.0 to 1.07 (the exponent of f(x) is 0.96 at
x = 0.5 and 1.07 at x = 0.9). Today the tail is a copy of the branch current through M_BUF,
which grows with the ladder's conductance, about T^0.65, so the shift rises from 22.6 to 26.7 mV
over -40 to 85 C at tt and the TC with a 1 uA sink is 62.5 ppm/C (85.7 at ss_cold, 44.6 at ff_hot,
108.4 at ff_wcs_cold; first runs). A copy of the bipolar current alone, dVBE/R1 with R1 95% rhigh,
grows about as T^1.6 and would tilt the shift the other way.

The tail's bias diode M_BIASP is therefore fed by two currents in about equal parts at 27 C:

* M_BUF on vg, as now, at 1.5/9 um (half its width) with its rhigh degeneration doubled, about
  52 nA;
* Q_TAIL, eight separate npn13G2 units (Nx = 1, selft = 0) with bases on va and collectors on the
  diode's node, each carrying the current of one Q1 unit (dVBE/R1/24, about 7 nA), about 57 nA.

The buffer gains the input pin vbe, wired to va. Its base current (8 units at beta near 100 to
500) loads va by less than 0.6 nA of Q1's 170 nA. The mirror ratio of 19 to the tail, the pair,
the mirror and the 10 pF load compensation are unchanged, so the buffer stays a PMOS-input
five-transistor amplifier in unity gain.

First runs with this bias, TC by the box method over -40 to 85 C, 10 pF:

====================  ===========  ===========  ===========================
Corner                no sink      1 uA sink    shift over -40 to 85 C
====================  ===========  ===========  ===========================
tt                    2.8 ppm/C    9.3 ppm/C    24.8 to 24.4 mV
ss_cold               16.9         6.9          30.8 to 29.8 mV
ff_hot                4.1          8.1          19.1 to 18.9 mV
ff_wcs_cold           41.7         27.9         29.6 to 28.8 mV
====================  ===========  ===========  ===========================

The supply current at tt is 3.53 uA (3.55 uA before). At ss_cold the tail falls further than today
in the cold, since the bipolar current is lowest there (dVBE/R1 with R1 25% high at wcs and 15%
high at -40 C): about 0.6 of its typical value against 0.7, so x at 1 uA rises from about 0.71 to
about 0.8 and the shift from about 28 to 31 mV. The buffer loop's phase margin with a 1 uA sink
and the tail's headroom at ss_cold (0.13 V with no sink) are the cases to check; the mid-code
output at ss_cold with 1 uA (today 529.6 mV against 543.4 mV) moves up by about 3 mV.

Trim under the application's sink
---------------------------------

The shift S does not scale with the code, so a reading under a sink does not follow
V(code) = V(16) (184 + code)/200. Under the sink the tap must sit near 500 mV - S, about 475 mV at
tt, and the ladder's 32 taps at units 184 to 215 reach that only for parts that read up to about
518 mV with no sink. The ladder therefore gets ten more taps, at units 174 to 183 of the same
string, and a pin trim_sink that moves the window of 32 taps down by ten units (25 mV):

    V(code, w) = V(16) (184 - 10 w + code)/200 + S

With w = 1 and the application's sink the part is read twice at 27 C, at code 16 and at code 0
(taps 190 and 174), and the procedure solves for a (the reading at tap 200 that the part would
give with no sink, buffer offset included in S) and S:

    a = (V(16, 1) - V(0, 1)) 200/16,    S = V(16, 1) - 0.95 a

then picks the window and code whose tap is nearest to (500 mV - S) 200/a, window 1 for taps up
to 205. With S from 19 to 31 mV this reaches a from about 458 to 553 mV. Between the readings lie
about 40 mV; the prediction at codes above 16 extrapolates, so its error reaches about three
times a reading's error at code 31. The procedure refuses a reading that is missing or not
finite, a pair with V(0, 1) not below V(16, 1), an a outside the trim range of 465.2 to
543.4 mV, and a tap outside both windows. The first mode, one reading at code 16 with no sink and
w = 0, stays as it is.

Slope trim on R2
----------------

A trim of the ladder at one temperature scales the PTAT and CTAT terms alike, so each part keeps
its slope error (a trimmed TC of mean 19.7, sigma 15.1, worst 67.1 ppm/C on 30 samples at tt,
make tc-mismatch on 726edde). In this current-mode core the CTAT weight, R2A and R2B together, moves
the slope; R1 would move level and slope together at about dT/T. First runs at tt with R2 scaled
by -3, -1.5, +1.5 and +3%: 16.3 ppm/C of slope and -2.5 mV of level at 27 C for each +1% of R2,
linear within 5%, with the same slope change at ss_cold and ff_hot within 20%.

R2A and R2B each become 64 of today's units (rhigh 0.5 by 15.83 um) in series with a trim string
of 15 units of three eighths of that length (0.5 by 5.94 um), at the vss end of the string. The
16 nodes of the string (tap 0 at the foot of the main units, tap 15 at the far end) are pins of
divot_core. A new schematic leaf, divot_slope, holds two sets of 16 NMOS switches from the taps to
vss, one set for each branch, gated by a one-hot code. Slope code s closes switch s in both
branches, so R2 = 64 + 3s/8 units: code 8 gives today's 67 units, each code step is 0.56% of R2,
about +9.1 ppm/C of slope and -1.4 mV of level. The reach of the built circuit is given under As
built. The level moves by -10 to +11 mV over the codes, against the ladder's 465.2 to 543.4 mV. A
closed switch adds its own resistance and positive TC, the same in both branches; the open
switches leak from taps below 45 mV, so they are thick-oxide devices (see below).

The decoder gains trim_sink and trim_slope[3:0], with one-hot outputs for the ladder's 42 taps
and the 16 slope switches, so the new pins are trim_sink and trim_slope[3:0] beside trim[4:0].
When both trims are used, the slope code is set first and the sink readings are taken at it,
since the slope code moves the level by up to 11 mV. divot_core is drawn again with the trim units as their own
interdigitated A and B strips with dummies at both ends, and the taps brought out as pins.

Second trim mode
----------------

The part is read at 27 C and at 85 C with ladder code 16 and slope code 8. With D the
difference V(85) - V(27) and D0 its value on a nominal part, the slope code is

    s = 8 - round((D - D0) / k_D),   k_D = change of D per slope code (about +0.27 mV)

and the ladder code comes from the 27 C reading moved by the slope code's level step,
V(27) (1 + l (s - 8)) with l about -0.28% per code, through the first mode's ratio form. D0,
k_D and l are characterised on nominal devices at tt and written once in the procedure. The
procedure refuses a missing reading, one outside the trim range, a slope code outside 0 to 15 and
a ladder code outside the bus, each with a message and a non-zero exit. The first mode keeps the
slope code at 8.

Rows and run time
-----------------

======================================  =====================================  ==================
Row                                     Figure                                 Samples, corners
======================================  =====================================  ==================
tempco_sink                             tc bench, at most 60 ppm/C, 1 uA       every corner
trimmed_output_sink                     trim under 1 uA, within 1.5 mV         tt
trimmed_mismatch_sink                   trim under 1 uA, within 0.4%           30 samples
tempco_two_temperature_trim             second mode, box TC at most 25 ppm/C   10 samples, tt
======================================  =====================================  ==================

The tc bench's four runs at 1 uA take about 50 s each. The sink trim runs three readings (about
6 s each) in each of 31 sessions. The second mode's bench runs 3 readings and 11 temperatures,
about 90 s a sample, so 10 samples add about 3.5 minutes on 8 cores to today's 16.5-minute run.

As built
--------

Three things changed on the way from this note to the circuit.

* The slope switches are thick-oxide NMOS (sg13_hv_nmos, 2/0.45 um). Open lv switches leaked 7 nA
  from a 40 mV tap at ff and 85 C, which took the TC at ff_wcs_cold to 61.4 ppm/C
  (doc/failures/slope-switch-leakage.md). The thick-oxide switches leak 9 pA there, and their
  resistance when closed is in the table below.
* The slope code's effect on V(85 C) - V(27 C) is taken as a quadratic in the code about code 8,
  fitted to nominal runs at codes 0, 8 and 15 by ``make slope-constants``. On the circuit of 87c1325
  that gave
  0.274 mV a code at a 500 mV output (about 9.4 ppm/C), a share of 0.505 of the 27 C output in the
  R2 term, and a best difference of 0.063 mV at tt. Codes 4 and 12 fell within 0.03 mV of the
  quadratic. With these constants the codes take back a slope error of about -63 to +79 ppm/C
  about code 8 at tt.
* The sink trim reads the part at taps 190 and 174. With 1 uA at tt the nominal part reads 499.786
  and 460.162 mV, a level of 495.30 mV and a shift of 29.25 mV, and is trimmed to 499.786 mV.

The slope_switch testbench measures a closed switch with its gate driven to vdd through a kit
buffer, carrying R2's current (a Q1 unit's VBE across the 64 main units and code 8's short units).
Since the switch ties the string's foot to vss, its drain sits only 0.2 to 0.4 mV above vss (125 to
201 nA at 27 C). The temperature is swept from -40 to 85 C at each corner's process, passives and
supply. One slope step is one short unit (rhigh 0.5 by 5.94 um), since code s leaves s of them in
series. On commit 530b583:

=============  =======  =======  =======  ================  ==============  ================
Corner         -40 C    27 C     85 C     Change over       One step        Change as share
               (kOhm)   (kOhm)   (kOhm)   -40 to 85 C       at 27 C (kOhm)  of one step
=============  =======  =======  =======  ================  ==============  ================
tt             1.565    2.180    2.736    1.171             19.55           0.060
ss_cold        2.412    3.336    4.109    1.696             24.36           0.070
ff_hot         1.171    1.618    2.035    0.864             14.75           0.059
ff_wcs_cold    1.171    1.618    2.035    0.864             24.36           0.035
=============  =======  =======  =======  ================  ==============  ================

The switch's change over temperature stays under a tenth of a step at every corner, so the switches
keep their size.

The rows that guard the change, measured with ``signoff sim signoff/divot.toml`` on the circuit of
87c1325 (divot_core extracted, the other leaves as schematics):

======================================  ==========================================================
Row                                     Figure
======================================  ==========================================================
tempco_sink                             8.8 (tt), 6.8 (ss_cold), 7.5 (ff_hot), 29.7 (ff_wcs_cold)
                                        ppm/C, against 3.6, 17.6, 3.7 and 43.6 with no sink
trimmed_output_sink                     -0.214 mV
trimmed_mismatch_sink                   -0.233% to +0.231% over 30 samples
tempco_two_temperature_trim             3.1 to 7.2 ppm/C over 10 samples
======================================  ==========================================================

The circuit's commits were rewritten before they landed, as the one commit 87c1325. doc/signoff.md
gives the same rows from the CI run of the present circuit.
