Divot datasheet
===============

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws 3.5 uA at typical,
drives 10 pF while sinking up to 1 uA, and is trimmed in production from one reading at 27 C.
Two more trim modes serve a part in its application: one under its DC sink, and one from readings
at 27 C and 85 C that sets the slope as well.

Every figure here comes from simulation, and each names the run and the netlist that gave it.

Design
------

The core is a current-mode (Banba) bandgap of 24 and 192 separate npn13G2 units at 8:1. A
two-stage Miller error amplifier holds the two branch nodes va and vb equal, so each branch carries
Vt ln 8 / R1 + VBE / R2. R1 mixes rhigh with a share of rppd. The two resistor types have unequal
temperature coefficients, and we pick the share so that the bipolar current cancels the curvature
of VBE. R2A and R2B each end in a string of 15 short units, and the slope code closes one tap of
each string to vss through a thick-oxide switch, so R2 is 64 main units plus s short units. That
moves the weight of the VBE term, which tilts the output by about 9.4 ppm/C a code and moves its
level by about -1.4 mV a code. A PMOS mirror with rhigh source resistors copies the branch current
into a ladder of 215 identical rhigh units. A 5-bit trim code picks one of 32 taps, in the first
window at units 184 to 215 or, with trim_sink at 1, in the sink window ten units lower, and a
PMOS-input five-transistor amplifier in unity gain buffers that tap onto vref. The buffer's tail is
fed half by a copy of the branch current and half by eight npn13G2 units on va, whose current
dVBE/R1 grows faster than absolute temperature, so the tail grows about as T and the buffer's shift
under a sink stays flat over temperature. A start-up pulls the mirror's gate vg down until
a copy of the core current passes a threshold set by a VBE across rhigh, because the bandgap also
has a stable state at zero current.

::

    vdd ──┬───────────┬───────────┬────────────┬─────────────┐
     RDEG │      RDEG │      RDEG │   RDEG,floor│        RDEG │
       M_A│        M_B│        M_O│       M_AMP│        M_BUF│   gates on vg
          va          vb          top          nbias         ibuf
   24 Q1 ─┤    R1 ── 192 Q2       ladder ◄── sel[41:0] ◄──┐
    R2A ──┤     R2B ──┤           tap ──► buffer (5T, PMOS input) ──► vref (10 pF, 0 to 1 uA sink)
    slope string A, B ◄── switches ◄── slope_sel[15:0] ◄── decoder ◄── trim[4:0], trim_sink, trim_slope[3:0]
          └──► error amplifier (two-stage Miller) ──► vg ◄── start-up (also on vb)

RDEG marks the rhigh source resistors of the mirror, and floor the amplifier bias's own path from
vdd, which keeps the amplifier slewing while the core current is still near zero. With no sink the
output at code k is V(k) = V(16) (184 - 10 w + k) / 200 in window w, so the steps are 2.5 mV at
500 mV, and in the first window code 0 gives 40 mV less than code 16 and code 31 gives 37.5 mV more.

Pins
----

===============  =========  =================  ==============================================
Pin              Direction  Level              Function
===============  =========  =================  ==============================================
vdd              supply     1.08 to 1.32 V     the only supply, decoder included
vss              ground     0 V                substrate and ground
trim[4:0]        input      CMOS, static       ladder code, 16 is mid-scale
trim_sink        input      CMOS, static       1 moves the 32 taps ten units (25 mV) down
trim_slope[3:0]  input      CMOS, static       slope code, 8 is mid-scale
vref             output     500 mV after trim  buffered reference, 10 pF, sinks 0 to 1 uA
===============  =========  =================  ==============================================

Operating conditions
--------------------

==========================  =======  =======  =======  =====
Condition                   Min      Typ      Max      Unit
==========================  =======  =======  =======  =====
Supply vdd                  1.08     1.2      1.32     V
Temperature                 -40      27       85       C
Load capacitance on vref             10                pF
Sink current from vref      0                 1        uA
==========================  =======  =======  =======  =====

The buffer is characterised only with a sink, a current of 0 to 1 uA that flows into vref. A load
that draws current out of vref, such as a resistor to ground, is outside these conditions.

The figures below are taken at three corners of process, supply and temperature.

=======  =======  ======  =====  ==========================
Corner   MOS      vdd     Temp   Resistors, MIM, npn13G2
=======  =======  ======  =====  ==========================
tt       tt       1.2 V   27 C   typical
ss_cold  ss       1.08 V  -40 C  wcs
ff_hot   ff       1.32 V  85 C   bcs
=======  =======  ======  =====  ==========================

Electrical characteristics
--------------------------

Unless stated otherwise, every figure in this section comes from ``make datasheet-plots JOBS=3`` on
commit 5690cf7, which runs ``signoff sim signoff/divot.toml tc startup bgr_loop buf_loop codes vref
supply psrr psrr_ac noise --corner tt,ss_cold,ff_hot --samples 0`` and then records/plot_datasheet.py. The runs
use nominal devices, ladder code 16 and slope code 8. divot_core is simulated as extracted from its
layout (build/layout/divot_core.spice, written by ``make all``), the mirror, start-up, ladder,
buffer and slope switches as schematics, and the decoder as its netlist of kit cells. Typ is the tt
corner, and Min and Max are the least and greatest of the three corners, not statistical limits.
signoff labels every value of this configuration "on the schematic", because its kind is models,
but the divot_core in each run's netlist is the extraction.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Specification's limit, and status
   * - Output at code 16, no sink, before trim
     - 499.59
     - 499.59
     - 501.13
     - mV
     - inside the trim range, 465.2 to 543.4 mV. Met.
   * - Output after trim at 27 C, tt, no sink
     -
     - 499.59
     -
     - mV
     - 500 mV within 1.5 mV. Met (CI run, see below).
   * - Temperature coefficient, box method, -40 to 85 C, code 16, no sink
     - 3.6
     - 3.6
     - 17.4
     - ppm/C
     - at most 60 ppm/C at every corner. Met. Stretch, at most 25 ppm/C. Met at these three corners.
   * - Temperature coefficient as above, 1 uA sink
     - 6.7
     - 8.9
     - 8.9
     - ppm/C
     - the project's own row tempco_sink, at most 60 ppm/C at every corner. Met.
   * - DC supply rejection, vdd stepped 0.12 V about the corner's supply
     - 46.5
     - 50.9
     - 60.9
     - dB
     - at least 40 dB at every corner. Met.
   * - Supply rejection at 1 kHz
     - 39.6
     - 43.3
     - 44.5
     - dB
     - none
   * - Supply rejection, least from 100 Hz to 10 MHz
     - 15.2
     - 15.4
     - 15.6
     - dB
     - none
   * - Output noise, 0.1 to 10 Hz, code 16, 10 pF
     - 99.0
     - 104.0
     - 105.7
     - uVrms
     - the project's own row noise_low_band, at most 30 uVrms at every corner. Missed, on the
       pending list.
   * - Output noise, 10 Hz to 100 kHz
     - 332.5
     - 345.1
     - 345.1
     - uVrms
     - none
   * - Output noise density at 1 kHz
     - 1864
     - 2059
     - 2211
     - nV/rtHz
     - none
   * - Output with a 1 uA sink, code 16
     - 518.71
     - 524.54
     - 531.91
     - mV
     - inside the trim range. Met.
   * - Load regulation, no sink to 1 uA sink (output rises)
     - 18.9
     - 25.0
     - 30.8
     - mV
     - none
   * - Supply current, load excluded
     - 2.18
     - 3.53
     - 6.34
     - uA
     - at most 4 uA at typical. Met at tt. Stretch, at most 1.5 uA. Missed.
   * - Start-up, output within 1% of its final value after the start of a 10 us supply ramp
     - 16.7
     - 28.0
     - 43.0
     - us
     - at most 100 us at every corner. Met.
   * - Start-up overshoot above the final value, no sink
     - 0
     - 0
     - 0
     - mV
     - none
   * - Phase margin of the bandgap loop
     - 76.3
     - 79.8
     - 82.5
     - deg
     - at least 50 degrees at every corner. Met.
   * - Unity-gain frequency of the bandgap loop
     - 16.2
     - 27.1
     - 44.7
     - kHz
     - none
   * - Phase margin of the buffer, no sink
     - 80.0
     - 81.6
     - 82.9
     - deg
     - at least 50 degrees at every corner. Met.
   * - Phase margin of the buffer, 1 uA sink
     - 80.2
     - 82.0
     - 83.7
     - deg
     - at least 50 degrees at every corner. Met.
   * - Unity-gain frequency of the buffer, no sink
     - 382
     - 474
     - 634
     - kHz
     - none
   * - Trim span, code 0 to code 31
     - 76.83
     - 76.92
     - 77.15
     - mV
     - none (77.5 mV by the ratio form at 500 mV)
   * - Largest error of a tap against V(16) (184 - 10 w + code) / 200, 42 taps
     - 0.46
     - 0.46
     - 0.57
     - mV
     - the project's own limit of 0.5 mV, set at tt. Met at tt, 0.07 mV over at ff_hot (see below).

The trim bench was not among these runs. In the CI run of 8583922 (``.ci/run`` on a clean
clone, divot_core extracted) it trims the nominal part at tt to 499.587 mV.

The fourth corner of the configuration, ff_wcs_cold (ff MOS with wcs passives, 1.32 V, -40 C), is
not among these runs either. The CI run of 8583922 gives the temperature coefficient and the load
regulation at all four corners:

===========  ============  ============  ============  ============  ============
Corner       TC, no sink   TC, 1 uA      Output, no    Output, 1 uA  Load
             (ppm/C)       sink (ppm/C)  sink (mV)     sink (mV)     regulation
                                                                     (mV)
===========  ============  ============  ============  ============  ============
tt           3.57          8.88          499.59        524.54        24.95
ss_cold      17.42         6.68          501.13        531.91        30.78
ff_hot       4.02          7.72          499.78        518.71        18.93
ff_wcs_cold  43.24         29.29         498.52        528.09        29.57
===========  ============  ============  ============  ============  ============

The output under a sink sits 19 to 31 mV above the output with no sink, because the buffer is a
five-transistor follower. It sinks only up to its tail current, and a 1 uA sink moves its output by
n Vt times a function of the sink over the tail. The tail is fed half by a copy of the branch
current and half by eight npn13G2 units whose current dVBE/R1 grows faster than absolute
temperature, so the tail grows about as T and the shift stays flat over temperature. That keeps
the temperature coefficient under a 1 uA sink within about 15 ppm/C of the one with no sink at
every corner. The shift still differs from corner to corner and does not scale with the code, so
a part used with a DC sink is trimmed under that sink (see Production trim).

The start-up at ss_cold needs the longest, because the core can start only once vdd exceeds VBE
plus the mirror's gate voltage, near the end of the ramp in the cold. At tt, ss_cold and ff_hot
the output approaches its final value from below, after a short shelf between about 410 and
450 mV (see the plot below). A sink that draws from the supply while it ramps lifts vref toward
vdd until the buffer starts, at every corner, so a load that must not see more than the trimmed
output waits for the start-up time. At ff_wcs_cold, the fast MOS with the slow passives, the
output overshoots with no sink as well. ``make datasheet-plots`` on 5690cf7 ran the start-up with
no sink at every corner of the configuration on nominal devices and on 30 mismatch samples:

===========  ====================  ==============================
Corner       Overshoot, nominal    Largest overshoot, 30 samples
             (mV)                  (mV)
===========  ====================  ==============================
tt           0                     0
ss_cold      0                     0.004
ff_hot       0                     0
ff_wcs_cold  76.8                  163.0 (sample 23)
===========  ====================  ==============================

At ff_wcs_cold with no sink the output peaks at up to 667.2 mV (sample 23) and is within 1% of its
final value after at most 27.5 us on these samples, well inside the 100 us of the start-up rows. A
load that must not see more than the trimmed output during power-up should wait about 30 us after
the supply ramp at that corner with no sink.

The macro has one operating state with the supply up. When the core stops (a disturbance that
leaves va and vb near 0 V), the start-up's wake path draws from the amplifier's load diode while
hold is high and the copy current is low, so the second stage lets vg fall and the core restarts
(doc/startup_full_supply.rst). The restart, supply_dip and slow_ramp testbenches on commit 7623499
give, with no sink, the time after the end of each disturbance until the output stays within 1% of
its value before, and for the 1 ms ramp how long before the ramp's end the output is within 1% of
its final value:

===========  ============  ============  ============  ============  ============
Corner       vg held at    20 uA into    Supply to     Supply to     1 ms ramp,
             vdd 5 us      vg 5 us       0 V 50 us     0.4 V 50 us   before its end
             (us)          (us)          (us)          (us)          (us)
===========  ============  ============  ============  ============  ============
tt           21.5          32.4          16.7          21.4          322
ss_cold      14.3          69.7          30.8          30.4          151
ff_hot       6.3           15.0          10.1          8.5           391
ff_wcs_cold  18.2          24.4          20.3          11.2          350
===========  ============  ============  ============  ============  ============

With no sink, after a restart the output peaks at up to 669 mV at ff_hot and 667 mV at
ff_wcs_cold, and after the supply returns from 0 V at up to 711 mV at ff_wcs_cold, so a load that
must not see more than the trimmed output should wait about 30 us after such an event as it does
after power-up.

The supply current at ff_hot is 6.34 uA. The specification sets its 4 uA limit at typical alone,
which is met with 3.53 uA, but a part at the fast and hot corner draws more. The branch currents
are set by voltages across rhigh, which is lower at bcs and at 85 C, so every branch carries more
there, the buffer tail included.

The ten taps of the sink window lie furthest from code 16, and the buffer's offset of a few
millivolts, which the ratio form takes to scale with the tap, puts them furthest from it: 0.46 mV
at tt and 0.57 mV at ff_hot at unit 174. The sink mode's two readings take the offset into S, so
its trim does not rely on the ratio form.

Noise and supply rejection over frequency
-----------------------------------------

The output noise comes from ngspice's .noise analysis, run by the noise testbench from the settled
state (benches/noise.sp, sparse solver, since KLU stops .noise) with code 16 and 10 pF. ngspice
integrates the output density over each band. The kit's rhigh and rppd give 4kTR in .noise
(tests/test_resistor_noise.py), so the resistors' thermal noise is included.

=============================================  =========  =========  =========  =======
Output noise, code 16, 10 pF                   tt         ss_cold    ff_hot     Unit
=============================================  =========  =========  =========  =======
0.1 to 10 Hz                                   104.0      105.7      99.0       uVrms
10 Hz to 100 kHz                               345.1      332.5      337.7      uVrms
Density at 1 kHz                               2059       2211       1864       nV/rtHz
=============================================  =========  =========  =========  =======

The project's own row noise_low_band asks for at most 30 uVrms from 0.1 to 10 Hz, and it is
missed by about three times. Flicker noise dominates below about 1 kHz. With each device's
generators summed at tt on the schematic, the error amplifier's PMOS loads give 56 and 59 uVrms, its input pair 34
each, the core mirror 31 (M_B 25, M_O 16, M_A 9) and the buffer about 15. So the mirror and buffer
leave about 35 uVrms even with a silent amplifier, and the row needs those blocks larger as well
(doc/failures/noise-floor-mirror-and-buffer.md). A production reading taken over 1 kHz would carry
about 150 uVrms, which is why divot.trim takes its reading through at most 10 Hz.

.. figure:: datasheet_noise.png

   Output noise density at code 16 with 10 pF, noise testbench at the three corners,
   ``make datasheet-plots`` on 5690cf7, divot_core extracted.

The supply rejection falls from its DC value between the bandgap loop's unity-gain frequency and
the buffer's, where neither loop holds vref against vdd.

=============================================  =========  =========  =========  =======
Supply rejection, code 16, 10 pF               tt         ss_cold    ff_hot     Unit
=============================================  =========  =========  =========  =======
at 1 kHz                                       43.3       39.6       44.5       dB
at 10 kHz                                      24.4       20.8       28.5       dB
least from 100 Hz to 10 MHz                    15.4       15.6       15.2       dB
=============================================  =========  =========  =========  =======

.. figure:: datasheet_psrr.png

   Supply rejection from 100 Hz to 10 MHz, psrr_ac testbench at the three corners from the
   settled state, ``make datasheet-plots`` on 5690cf7, divot_core extracted.

Mismatch and trim
-----------------

The rows on mismatch take 30 fixed-seed samples of the kit's device mismatch at tt. In the CI run
of 8583922 every sample read between 481.08 and 524.05 mV at code 16, inside the trim
range, and every trimmed output lay between -0.250% and +0.275% of 500 mV, against the limit
of 0.4%. Trimmed under a 1 uA sink by the sink mode, every sample lay between -0.278% and
+0.209%.

No row of the specification combines temperature and mismatch, so ``make tc-mismatch`` records it
outside CI, for both trim modes on the same 30 samples. On commit 5690cf7 (doc/tc_mismatch.rst,
divot_core extracted, the other leaves as schematics) each sample was trimmed at 27 C by the first
mode, and again by the second mode from its readings at 27 C and 85 C, and then read at 11
temperatures from -40 to 85 C.

=============================================  =====  =====  =====  ========  ========
Box TC after trim, -40 to 85 C, 30 samples     Mean   Sigma  Worst  Above 25  Above 60
=============================================  =====  =====  =====  ========  ========
one reading at 27 C (first mode)               21.0   17.2   69.4   8         1
readings at 27 C and 85 C (second mode)        4.3    1.2    8.2    0         0
=============================================  =====  =====  =====  ========  ========

The first mode leaves each part's slope error, because the area error of the npn13G2 units is PTAT
and a trim of the ladder at 27 C scales the PTAT and CTAT terms alike, so one sample of 30 lies
above 60 ppm/C. The second mode takes the slope back with the slope code (codes 1 to 14 on these
samples), and no sample lies above 8.2 ppm/C. Its largest error over -40 to 85 C is 0.297% of
500 mV, with a mean of 0.151%. The own row tempco_two_temperature_trim holds every one of the
first 10 of these samples to 25 ppm/C in CI.

``make trim-yield`` draws 1000 parts from the Verilog-A model, with one mismatch term a group sized
on the split of doc/tc_split.rst (taken on 726edde, before the slope trim), and trims each by both
modes, each reading carrying the 0.1 to 10 Hz output noise of 104 uVrms that the noise testbench
gives at tt (doc/trim_yield.rst, on commit 5690cf7).

=============================================  ==============  ==============  ===========
1000 model parts                               First mode      Second mode     Unit
=============================================  ==============  ==============  ===========
Trimmed output - 500 mV, 27 C, 3 sigma         -1.39 to +1.37  -1.47 to +1.41  mV
Box TC, -40 to 85 C, 99.865th percentile       78.1            18.2            ppm/C
Largest error, -40 to 85 C, 99.865th pct.      0.69            0.34            % of 500 mV
Parts above 60 ppm/C                           2.3%            0.0%
Parts refused                                  0               4               of 1000
=============================================  ==============  ==============  ===========

With the second mode the total error over temperature is 0.34% at 3 sigma, against 0.69% with one
reading at 27 C. The level trim's half step alone is up to 0.27% of 500 mV, which keeps it above
+/-0.2%. The reading noise matters more to the second mode than to the first. Its difference
V(85 C) - V(27 C) moves 0.27 mV a slope code, and two readings of 104 uVrms each give the
difference about 0.15 mV of noise, half a code, which widens its TC spread (mean 6.5 and sigma
2.8 ppm/C on the model's parts, against 4.3 and 1.2 on the 30 transistor samples, which carry no
reading noise). Averaging ten readings at each temperature would bring that to a sixth of a code.

.. figure:: datasheet_tc_histogram.png

   Trimmed box TC of the 30 mismatch samples at tt by each trim mode, from the Samples table of
   doc/tc_mismatch.rst, drawn by records/plot_datasheet.py.

.. figure:: trim_yield_tc.png

   Trimmed box TC of 1000 model parts against the 30 transistor samples, from ``make trim-yield``.

Model
-----

model/divot.va computes the output from the circuit's equations, with every parameter fitted by
the model bench to block runs of the transistors at the corner it is given, and takes the same
pins as the macro, the sink window and the slope code among them. Against the whole macro on
transistors, swept from -40 to 85 C at slope codes 1, 8 and 14, its largest difference is
0.235 mV at tt, 0.395 mV at ss_cold, 0.172 mV at ff_hot and 0.380 mV at ff_wcs_cold; at code 8
it is 0.077 to 0.309 mV (the model bench in the CI run of 8583922, divot_core extracted).

The trim decoder turns trim[4:0] and trim_sink into one of 42 taps and trim_slope[3:0] into one
of 16 slope switches. In the same CI run its self-checking bench and reset test found no failed
check and no unknown output, on the RTL and on the mapped netlist, and after routing in the stock
flow it has 1.660 ns of setup slack, 2.181 ns of hold slack and no violation.

Production trim
---------------

divot.trim has three modes. Each refuses a reading that is missing, not a number or outside its
range with a non-zero exit, and that part is rejected rather than clamped to the nearest code.

Every reading is the mean of vref over one second, taken at least 10 ms after the supply and the
pins settle, through a bandwidth of at most 10 Hz (a 10 Hz filter, or an integrating meter over
100 ms averaged ten times). Its noise is then the 0.1 to 10 Hz output noise, 104 uVrms at tt, or
0.31 mV at 3 sigma against the 1.5 mV that the trimmed output may be off. A reading over 1 kHz
would carry about 150 uVrms.

**One reading at 27 C.** This is the specification's procedure. A part is powered at 1.2 V and
27 C with code 16, trim_sink at 0, the slope code at 8 and no sink, and vref is read once. The code
comes from the ratio form of the ladder,

    code = round(500 mV x 200 / reading - 184)

which the trim bench applies to the transistors. For example, a part that reads 503.2 mV is given
code 15, which brings it to 503.2 x 199 / 200 = 500.68 mV::

    python3 -m divot.trim 503.2                          # prints 15

Readings from 465.2 to 543.4 mV can be trimmed, since codes 31 and 0 bring exactly these to
500 mV. After trim the error is at most half a step (1.36 mV at the top of the range) plus the
ladder's step error.

**Under the application's sink.** The buffer's shift under a sink does not scale with the code, so
a reading under a sink does not follow the ratio form. The part is read twice at 27 C with its
sink applied and trim_sink at 1, at codes 16 and 0 (taps 190 and 174). The two readings give the
part's level a, the reading at tap 200 it would give with no sink, and its shift S, from
V = a tap / 200 + S, and the procedure picks the window and code whose tap is nearest to
(500 mV - S) 200 / a. The nominal part at tt with a 1 uA sink reads 499.759 and 460.138 mV (the
trim_sink bench in the CI run of 8583922), so a = 495.26 mV and S = 29.26 mV, and it keeps code 16
in the sink window::

    python3 -m divot.trim --sink 499.759 460.138         # prints trim_sink=1 trim=16

The procedure refuses a pair whose reading at code 0 is not below that at code 16, a level a
outside 465.2 to 543.4 mV, and a tap outside both windows (174 to 215).

**Readings at 27 C and 85 C.** The part is read with code 16, slope code 8 and no sink at 27 C and
at 85 C. The slope code s is the one that brings the difference D = V(85 C) - V(27 C) nearest to
0.063 mV, the difference of the least box TC on a nominal part at tt, with D moving by
(0.274 (s - 8) - 0.00154 (s - 8)^2) mV x reading / 500 mV. The ladder code then comes from the
first mode's ratio form, for the 27 C level that slope code gives, reading x
(1 - 0.505 + 0.505 x 67.03 / (64 + 0.379 s)). The constants come from ``make slope-constants``
on the circuit of 87c1325. Mismatch sample 3 at tt (doc/tc_mismatch.rst) reads 505.65 and 506.44 mV, so D is 0.73 mV above
the best and the part gets slope code 5, whose level is 510.06 mV, and then code 12::

    python3 -m divot.trim --two-temperature 505.65 506.44     # prints trim_slope=5 trim=12

The procedure refuses a D that needs a slope code outside 0 to 15 (it takes back a slope error of
about -63 to +79 ppm/C at tt) and a ladder code outside 0 to 31 after the slope code. Where the
sink trim is used as well, the slope code is set first and the sink readings are taken at it,
since the slope code moves the level by up to 11 mV.

.. figure:: datasheet_codes.png

   Output at every trim code (top) and its error against V(16) (184 - 10 w + code) / 200 (bottom),
   codes bench at the three corners, ``make datasheet-plots`` on 5690cf7, divot_core extracted.

The codes bench starts the macro once, then steps the trim pins through the 32 codes of the first
window and the ten lower taps of the sink window, a code every 20 us, and reads each code 0.5 us
before the next step, so every figure above is of a code changed while the macro runs.

Curves
------

.. figure:: datasheet_tc.png

   Output at code 16 over temperature, each point at the end of its own start-up, tc bench at the
   three corners, ``make datasheet-plots`` on 5690cf7, divot_core extracted.

The output at ss_cold sits 1.6 mV above the others and rises with temperature. The wcs npn13G2
corner shifts VBE and tilts the CTAT term, and the wcs resistor corner moves rhigh and rppd unequally,
which moves the curvature correction. A trim at 27 C removes the offset but not that slope, and
the second mode takes the slope back as well.

.. figure:: datasheet_startup.png

   Output after a 10 us supply ramp from 0 V with the trim pins ramped with it and no sink,
   startup bench at the three corners, ``make datasheet-plots`` on 5690cf7, divot_core extracted.

.. figure:: datasheet_bgr_loop.png

   Loop gain of the bandgap loop, broken between the amplifier's output and vg by a Tian probe,
   bgr_loop bench at the three corners, ``make datasheet-plots`` on 5690cf7, divot_core extracted.

.. figure:: datasheet_buf_loop.png

   Loop gain of the buffer, broken between vref and the amplifier's inverting input by a Tian
   probe, with 10 pF and with no sink and a 1 uA sink, buf_loop bench at the three corners,
   ``make datasheet-plots`` on 5690cf7, divot_core extracted.

The specification asks for the phase margins on the schematic. These runs take divot_core
extracted, which adds its wiring capacitance to the bandgap loop, and the margins still exceed
75 degrees.

Layout
------

divot_core, which holds the bipolar array, R1, R2A and R2B with their slope strings, and the error
amplifier, is drawn in Magic by layout/draw_core.tcl. Its bounding box in
build/layout/divot_core.gds, written by ``make layout`` on d5cb65f and read with KLayout's Python
module, is 162.37 by 314.66 um (51091 um2). The strips of R2A and R2B, about as wide as the
bipolar array below them, set its width. The short units
of the slope strings sit in a row of their own, A and B interleaved with dummies at both ends, and
every tap is a pin. Every joint of the bipolar array's row strips has a substrate contact, so no N+
lies more than 3.5 um from one. The error amplifier's input pair and its loads are drawn in units
of one finger of each device between two dummy gates, A B and B A in turn, so that every finger
lies the same distance from the ends of its diffusion. The loads take two rows in the middle of
their n-well, with MP_STAGE2 beside, above and below them in fingers of the loads' width and
diffusion, and every load finger has the same distances to the well's edges. The drawing, from
``make layout-plot`` on d5cb65f, is shown in doc/divot_core_layout.png.
The decoder is placed and routed on its own by the stock OpenROAD flow (decoder/flow.py, a 60 um
square core). The mirror, start-up, ladder, buffer and slope switches are not laid out, and the
macro is not assembled, so the area of the whole macro is not known yet.

Misses and open items
---------------------

These figures miss a row or a stretch goal, or are not given.

* The output noise from 0.1 to 10 Hz is 86.1 to 105.7 uVrms over the four corners (the noise
  testbench on 7623499), against the 30 uVrms of the project's own row noise_low_band, which stays
  on the pending list. A set of the amplifier, mirror and buffer drawn into the core met the row at
  every corner (23.9 to 27.9 uVrms) but overshot at start-up and cycled after a restart at
  ff_wcs_cold, so it was not taken (doc/failures/noise-sizing-startup-overshoot.md).
* The supply current stretch of 1.5 uA is missed, with 3.53 uA at tt. The buffer alone needs its
  2 uA tail at typical, because a five-transistor follower sinks only up to its tail current and
  the tail falls by about 40% at ss_cold, where it must still carry the 1 uA sink. With a 1 uA sink
  capability in the specification, the stretch is out of reach for this buffer.
* The supply current at ff_hot is 6.34 uA, above the 4 uA that the specification sets at typical
  alone.
* The temperature coefficient stretch of 25 ppm/C is met at tt, ss_cold and ff_hot on nominal
  devices but missed at ff_wcs_cold (43.2 ppm/C with no sink in the CI run of 8583922). After one
  trim at 27 C, 8 of 30 mismatch samples lie above it and 1 above 60 ppm/C; after the
  second mode none does.
* The second mode's constants are characterised at tt. At a process corner whose own slope is far
  from tt's (ff_wcs_cold), less of the slope code's reach is left on one side.
* The total error over -40 to 85 C after the second mode is 0.34% at 3 sigma on the model's parts,
  limited by the ladder's half step and by the reading noise.
* The mirror, start-up, ladder, buffer and slope switches are not laid out, and the macro is not
  assembled, so the area of the whole macro is not known yet.
