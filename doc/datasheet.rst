Divot datasheet
===============

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws 3.5 uA at typical,
drives 10 pF while sinking up to 1 uA, and is trimmed in production from one reading at 27 C.

Every figure here comes from simulation, and each names the run and the netlist that gave it.

Design
------

The core is a current-mode (Banba) bandgap of 24 and 192 separate npn13G2 units at 8:1. A
two-stage Miller error amplifier holds the two branch nodes va and vb equal, so each branch carries
Vt ln 8 / R1 + VBE / R2. R1 mixes rhigh with a share of rppd. The two resistor types have unequal
temperature coefficients, and we pick the share so that the bipolar current cancels the curvature
of VBE. A PMOS mirror with rhigh source resistors copies the branch current into a ladder of 215
identical rhigh units. A 5-bit trim code picks one of 32 taps, and a PMOS-input five-transistor
amplifier in unity gain buffers that tap onto vref. A start-up pulls the mirror's gate vg down until
a copy of the core current passes a threshold set by a VBE across rhigh, because the bandgap also
has a stable state at zero current.

::

    vdd ──┬───────────┬───────────┬────────────┬─────────────┐
     RDEG │      RDEG │      RDEG │   RDEG,floor│        RDEG │
       M_A│        M_B│        M_O│       M_AMP│        M_BUF│   gates on vg
          va          vb          top          nbias         ibuf
   24 Q1 ─┤    R1 ── 192 Q2       ladder ◄── sel[31:0] ◄── decoder ◄── trim[4:0]
    R2A ──┤     R2B ──┤           tap ──► buffer (5T, PMOS input) ──► vref (10 pF, 0 to 1 uA sink)
          └──► error amplifier (two-stage Miller) ──► vg ◄── start-up (also on vb)

RDEG marks the rhigh source resistors of the mirror, and floor the amplifier bias's own path from
vdd, which keeps the amplifier slewing while the core current is still near zero. The output at
code k is V(k) = V(16) (184 + k) / 200, so the steps are 2.5 mV at 500 mV, code 0
gives 40 mV less than code 16 and code 31 gives 37.5 mV more.

Pins
----

=========  =========  =================  ============================================
Pin        Direction  Level              Function
=========  =========  =================  ============================================
vdd        supply     1.08 to 1.32 V     the only supply, decoder included
vss        ground     0 V                substrate and ground
trim[4:0]  input      CMOS, static       trim code, 16 is mid-scale
vref       output     500 mV after trim  buffered reference, 10 pF, sinks 0 to 1 uA
=========  =========  =================  ============================================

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

Unless stated otherwise, every figure in this section comes from ``make datasheet-plots JOBS=2`` on
commit eec65c1, which runs ``signoff sim signoff/divot.toml tc startup bgr_loop buf_loop codes vref
supply psrr --corner tt,ss_cold,ff_hot --samples 0`` and then tools/plot_datasheet.py. The runs
use nominal devices. divot_core is simulated as extracted from its layout (build/layout/divot_core.spice,
written by ``make all``), the mirror, start-up, ladder and buffer as schematics, and the decoder as
its netlist of kit cells. Typ is the tt corner, and Min and Max are the least and greatest of the
three corners, not statistical limits. signoff labels every value of this configuration "on the
schematic", because its kind is models, but the divot_core in each run's netlist is the extraction.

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
     - 499.95
     - 499.98
     - 501.60
     - mV
     - inside the trim range, 465.2 to 543.4 mV. Met.
   * - Output after trim at 27 C, tt, no sink
     -
     - 499.98
     -
     - mV
     - 500 mV within 1.5 mV. Met, see the note below the table.
   * - Temperature coefficient, box method, -40 to 85 C, code 16
     - 3.2
     - 3.2
     - 16.5
     - ppm/C
     - at most 60 ppm/C at every corner. Met. Stretch, at most 25 ppm/C. Met on nominal devices.
   * - DC supply rejection, vdd stepped 0.12 V about the corner's supply
     - 47.3
     - 51.6
     - 64.1
     - dB
     - at least 40 dB at every corner. Met.
   * - Output with a 1 uA sink, code 16
     - 520.63
     - 525.19
     - 529.56
     - mV
     - inside the trim range. Met.
   * - Load regulation, no sink to 1 uA sink (output rises)
     - 20.7
     - 25.2
     - 28.0
     - mV
     - none
   * - Supply current, load excluded
     - 2.35
     - 3.55
     - 5.85
     - uA
     - at most 4 uA at typical. Met at tt. Stretch, at most 1.5 uA. Missed.
   * - Start-up, output within 1% of its final value after the start of a 10 us supply ramp
     - 16.8
     - 28.5
     - 44.6
     - us
     - at most 100 us at every corner. Met.
   * - Start-up overshoot above the final value
     - 0
     - 0
     - 0
     - mV
     - none
   * - Phase margin of the bandgap loop
     - 76.7
     - 80.1
     - 82.8
     - deg
     - at least 50 degrees at every corner. Met.
   * - Unity-gain frequency of the bandgap loop
     - 16.1
     - 26.9
     - 44.4
     - kHz
     - none
   * - Phase margin of the buffer, no sink
     - 79.6
     - 81.1
     - 82.5
     - deg
     - at least 50 degrees at every corner. Met.
   * - Phase margin of the buffer, 1 uA sink
     - 79.8
     - 81.5
     - 83.1
     - deg
     - at least 50 degrees at every corner. Met.
   * - Unity-gain frequency of the buffer, no sink
     - 412
     - 469
     - 587
     - kHz
     - none
   * - Trim span, code 0 to code 31
     - 76.90
     - 76.98
     - 77.22
     - mV
     - none (77.5 mV by the ratio form at 500 mV)
   * - Largest error of a code against V(16) (184 + code) / 200
     - 0.28
     - 0.28
     - 0.32
     - mV
     - the project's own limit of 0.5 mV. Met.
   * - Verilog-A model against the transistors, output over -40 to 85 C
     -
     -
     -
     - mV
     - at most 1 mV at every corner. Met, 0.030 to 0.088 mV at tt, ss_cold, ff_hot and ff_wcs_cold
       (``signoff sim signoff/divot.toml model`` on 9afb012, see below).
   * - Trim decoder, self-checking bench and reset test
     -
     -
     -
     -
     - no failed check and no unknown output. Met, 0 and 0 (CI run of ba6fb2a).
   * - Trim decoder after routing, setup and hold slack, violations
     -
     -
     -
     - ns
     - no negative slack, no violation. Met, setup slack 1.709 ns, hold slack 2.213 ns, 0
       violations (CI run of ba6fb2a).

The trim bench was not among these runs. In the CI run of commit ba6fb2a (``.ci/run`` on a clean
clone, divot_core extracted) it trims the nominal part at tt to 499.983 mV, 0.017 mV below 500 mV.
That run also covers the fourth corner of the configuration, ff_wcs_cold (ff MOS with wcs passives,
1.32 V, -40 C), where the temperature coefficient is worst at 40.2 ppm/C, inside the 60 ppm/C row.

The start-up at ss_cold needs the longest, because the core can start only once vdd exceeds VBE
plus the mirror's gate voltage, near the end of the ramp in the cold. The output approaches its
final value from below at every corner, after a short shelf between about 410 and 450 mV (see
the plot below), so its overshoot is zero.

The supply current at ff_hot is 5.85 uA. The specification sets its 4 uA limit at typical alone,
which is met with 3.55 uA, but a part at the fast and hot corner draws more. The branch currents
are set by voltages across rhigh, which is lower at bcs and at 85 C, so every branch carries more
there, the buffer tail included.

The load regulation is large for a reference because the buffer is a five-transistor follower.
It can sink only up to its tail current of about 2 uA, and a 1 uA sink moves its output by roughly
n Vt ln((I_tail + I_sink) / (I_tail - I_sink)). Every accuracy figure is therefore taken with no
sink, as is the trim reading. Note that the sink's shift does not scale with the code, so the ratio
form of the trim does not hold for a reading taken under a sink.

Output noise has no bench yet and is not given.

Mismatch and trim
-----------------

The rows on mismatch take 30 fixed-seed samples of the kit's device mismatch at tt. In the CI run
of ba6fb2a every sample read between 479.19 and 525.89 mV at code 16, inside the trim range, and
every trimmed output lay between -0.256% and +0.234% of 500 mV, against the limit of 0.4%.

No row combines temperature and mismatch, so ``make tc-mismatch`` records it outside CI. On commit
726edde (doc/tc_mismatch.rst, divot_core extracted, the other leaves as schematics) each of the 30
samples was trimmed at 27 C by divot.trim and then read at 11 temperatures from -40 to 85 C.

==============================================  =======  =====  =======  ========
Figure, 30 samples at tt                        Mean     Sigma  Worst    Unit
==============================================  =======  =====  =======  ========
Output at code 16, 27 C, before trim            505.26   12.89  525.89   mV
Trimmed output, 27 C                            500.090  0.713  498.718  mV
Box TC after trim, -40 to 85 C                  19.7     15.1   67.1     ppm/C
==============================================  =======  =====  =======  ========

The specification holds the temperature coefficient to 60 ppm/C at each corner on nominal devices,
which is met. Under mismatch the trimmed TC spreads much wider, because the area error of the
npn13G2 units is PTAT and a trim at 27 C leaves its slope. Of the 30 samples, 9 lie above the
25 ppm/C stretch and 1 above 60 ppm/C (67.1 ppm/C), so a production part can miss the 60 ppm/C
figure even though every corner meets it. The split by mismatch group (doc/tc_split.rst) puts the
bipolar array first, with a sigma of 13.0 ppm/C from the npn13G2 units alone. A second-order trim
over temperature is the way to remove what is left, and this macro does not have one.

``make trim-yield`` draws 1000 parts from the Verilog-A model, with one mismatch term a group sized
on that split, and trims each in the same way (doc/trim_yield.rst, on commit 00f0bd0). Its
trimmed TC has a mean of 22.3 and a sigma of 16.1 ppm/C, with 36% of the parts above 25 ppm/C and
2.2% above 60 ppm/C, and its trimmed output at 27 C has a sigma of 0.73 mV. Mean and sigma agree
with the 30 transistor samples within twice their sampling error. Before trim the model spreads
less than the transistors (4.0 against 12.9 mV of sigma at code 16), since its terms carry only
what moves the slope.

.. figure:: datasheet_tc_histogram.png

   Trimmed box TC of the mismatch samples at tt, from the Samples table of doc/tc_mismatch.rst,
   drawn by tools/plot_datasheet.py.

.. figure:: trim_yield_tc.png

   Trimmed box TC of 1000 model parts against the 30 transistor samples, from ``make trim-yield``.

Model
-----

model/divot.va computes the output from the circuit's equations, with every parameter fitted by
the model bench to block runs of the transistors at the corner it is given. Against the whole
macro on transistors, swept from -40 to 85 C, its largest difference is 0.032 mV at tt, 0.030 mV
at ss_cold, 0.088 mV at ff_hot and 0.088 mV at ff_wcs_cold (``signoff sim signoff/divot.toml model``
at each corner on commit 9afb012, divot_core extracted).

Production trim
---------------

A part is powered at 1.2 V and 27 C with code 16 on trim[4:0] and no sink, and vref is read once.
The code comes from the ratio form of the ladder,

    code = round(500 mV x 200 / reading - 184)

which divot.trim computes and which the trim bench applies to the transistors. For example, a part
that reads 503.2 mV is given code 15, which brings it to 503.2 x 199 / 200 = 500.68 mV::

    python3 -m divot.trim 503.2      # prints 15

A part reading 470.0 mV gets code 29 (500.55 mV). Readings from 465.2 to 543.4 mV can be trimmed,
since codes 31 and 0 bring exactly these to 500 mV. Any other reading, or one that is missing or
not a number, is refused with a non-zero exit, and that part is rejected rather than clamped to
the nearest code. After trim the error is at most half a step (1.36 mV at the top of the range)
plus the ladder's step error. The codes bench puts that step error at 0.32 mV at most, at code 0.

.. figure:: datasheet_codes.png

   Output at every trim code (top) and its error against V(16) (184 + code) / 200 (bottom), codes
   bench at the three corners, ``make datasheet-plots`` on eec65c1, divot_core extracted.

The code is static. The benches apply it with the supply ramp, and a change of code while the
macro runs has not been simulated.

Curves
------

.. figure:: datasheet_tc.png

   Output at code 16 over temperature, each point at the end of its own start-up, tc bench at the
   three corners, ``make datasheet-plots`` on eec65c1, divot_core extracted.

The output at ss_cold sits 1.6 mV above the others and rises with temperature. The wcs npn13G2
corner shifts VBE and tilts the CTAT term, and the wcs resistor corner moves rhigh and rppd unequally,
which moves the curvature correction. A trim at 27 C removes the offset but not that slope.

.. figure:: datasheet_startup.png

   Output after a 10 us supply ramp from 0 V with the trim pins ramped with it, startup bench at
   the three corners, ``make datasheet-plots`` on eec65c1, divot_core extracted.

.. figure:: datasheet_bgr_loop.png

   Loop gain of the bandgap loop, broken between the amplifier's output and vg by a Tian probe,
   bgr_loop bench at the three corners, ``make datasheet-plots`` on eec65c1, divot_core extracted.

.. figure:: datasheet_buf_loop.png

   Loop gain of the buffer, broken between vref and the amplifier's inverting input by a Tian
   probe, with 10 pF and with no sink and a 1 uA sink, buf_loop bench at the three corners,
   ``make datasheet-plots`` on eec65c1, divot_core extracted.

The specification asks for the phase margins on the schematic. These runs take divot_core
extracted, which adds its wiring capacitance to the bandgap loop, and the margins still exceed
75 degrees.

Layout
------

divot_core, which holds the bipolar array, R1, R2A, R2B and the error amplifier, is drawn in Magic
by tools/draw_core.tcl. Its bounding box in build/layout/divot_core.gds, written by ``make all`` on
eec65c1 and read with KLayout's Python module, is 163.45 by 264.41 um (43218 um2). The drawing is
shown in doc/divot_core_layout.png. The decoder is placed and routed on its own by the stock
OpenROAD flow (tools/flow_decoder.py, a 60 um square core). The mirror, start-up, ladder and buffer
are not laid out, and the macro is not assembled, so the area of the whole macro is not known yet.

Misses and open items
---------------------

These figures miss a row or a stretch goal, or are not given.

* The supply current stretch of 1.5 uA is missed, with 3.55 uA at tt. The buffer alone needs its
  2 uA tail at typical, because a five-transistor follower sinks only up to its tail current and
  the tail falls by about 30% at ss_cold, where it must still carry the 1 uA sink. With a 1 uA sink
  capability in the specification, the stretch is out of reach for this buffer.
* The supply current at ff_hot is 5.85 uA, above the 4 uA that the specification sets at typical
  alone.
* The temperature coefficient stretch of 25 ppm/C is met at tt, ss_cold and ff_hot on nominal
  devices but missed at ff_wcs_cold (40.2 ppm/C in the CI run of ba6fb2a), and under mismatch 9 of
  30 trimmed samples lie above it and 1 lies above 60 ppm/C.
* Output noise is not simulated.
* The codes bench at ss_cold stopped once with a timestep too small and ran again with a step of
  at most 0.1 us, as every bench does after such a stop (doc/failures/startup-sense-diode-timestep.md).
