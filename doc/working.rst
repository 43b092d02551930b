Working on the design
=====================

Testbenches
-----------

Every testbench is a plain ngspice deck in benches/, and the ones whose figures need more than
ngspice's own measures have a Python module of the same name beside them (tc, startup, codes, loop
for bgr_loop and buf_loop, trim, tc_trimmed, and recovery for restart, supply_dip and slow_ramp). signoff runs each as a command, which includes the
corner's header and netlist and runs the deck through sim/ngspice.py. That runner also runs a
transient that stopped with a timestep too small again with a smaller step, and drives the
interactive sessions of the trim testbenches, which keep one mismatch sample between readings.
While working on one block, run one testbench at one corner:

    signoff sim signoff/divot.toml tc --corner tt               # extracted core
    signoff sim signoff/divot.toml tc --corner tt --schematic   # core's schematic

The macro has a zero-current state beside its working one, and ngspice's own operating-point
search does not reliably reach the working state. So the testbenches read DC figures at the end
of a start-up from a 10 us supply ramp (vref, tc, codes, trim), and the ones that need an
operating point (psrr, bgr_loop, buf_loop, noise) first run that start-up and hand its node
voltages to the operating point as nodesets (``python3 -m sim.run DECK --settle``, in
sim/settle.py; doc/failures/operating-point-false-state.md). That operating point starts every
npn13G2 off in its first iterations, since ngspice's own first guess for their junctions sends
Newton astray at ff_hot (doc/failures/fast-hot-operating-point-low-state.md). The restart,
supply_dip and slow_ramp testbenches disturb the macro after its start-up (vg held at vdd, 20 uA
into vg, the supply and pins dipped to 0 V and 0.4 V, a 1 ms ramp) and time its recovery; the
harness takes the two dips through its dip parameters. sim/conditions.py holds the
temperature grid that the tc testbenches and the model share.

Layout
------

``make layout`` draws divot_core with Magic from layout/draw_core.tcl (build/layout/divot_core.gds),
adds the layers that Magic leaves out of rhigh and rppd (layout/mark_resistors.py), and writes the
netlist that the testbenches simulate (layout/core_netlist.py). Magic gives an extracted npn13G2
only its size, so that step adds the schematic's selft=0 to every unit, and it drops the shorted
dummy units, strips and transistors, which LVS drops too. It also clears the junction areas that
Magic gives a dummy gate whose drain and source are one net, so that the kit's model computes them
as in the schematic (doc/failures/drain-dummy-junction-areas.md). ``make layout-plot`` redraws
doc/divot_core_layout.png. layout/check_rules.py measures two kit rules again on the GDS (LU.b and
the wide-metal spacing), for own rows of signoff/divot_core.toml.

Error amplifier
~~~~~~~~~~~~~~~

The amplifier's sizes are the parameters at the top of layout/draw_core.tcl. Each is a total width
and a length in um and a count of fingers, for one device of the pair and one load, and the script
arranges its rows from these numbers alone. The schematic must give every device the same w, l and
ng, with w/ng the drawn finger width. LVS compares only the total sizes, but the testbenches that
simulate the schematic (``--schematic``) take ng, and narrow fingers shift the operating point. In
operating points of the kit's tt model from 25 to 200 nA, two 0.5 um fingers sit 4 to 9 mV lower in
source-gate voltage than one 1 um finger at the same current.

The pair and the loads are drawn in cross units. A unit holds one finger of each device on a
diffusion of its own, the two sharing their source in the middle, with a dummy gate at the finger
pitch at both ends. Every finger then lies one dummy from one end of its diffusion and one more
finger from the other, which the kit's models would not show because they have no stress terms.
The units take the orders A B and B A in turn along every row and up every column, so both devices
have the same centroid. The pair takes as few rows as fit within the bipolar array's width. The
loads take an even number of rows, so that both devices have fingers at the same places in the
well. Each dummy joins the drain beside it to itself and has its gate on the rail, so it carries no
current but stays in the netlist. The schematic has these as MN_DUMMYA, MN_DUMMYB, MP_DUMMYA and
MP_DUMMYB, each with the size of the device whose drain it sits on, and a resized amplifier needs
them resized too.

MP_STAGE2 copies the loads' current density, so it is drawn in fingers of the loads' width and
length, two to a unit round their drain (vg), between dummy gates whose every terminal is on vdd,
which LVS and layout/core_netlist.py drop. These units have the cross units' diffusion. They sit
beside the loads and in rows above and below them, as many to a row as fit, and the n-well is
widened where needed so that it reaches equally far on both sides of the load rows. The drawing of
commit d5cb65f measures as below, from each gate's edges to its diffusion's ends and to the n-well's
edges. Every finger of the pair and of the loads has the same two figures in each column, in one
order or the other.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - To the diffusion's ends (um)
     - To the n-well's edges (um)
   * - MN_INA, MN_INB
     - 2 each
     - 3.2 and 5.8
     - 9.75 to the bottom edge, above the pair
   * - MP_LOADA, MP_LOADB
     - 2 each
     - 9.2 and 17.8
     - 46.0 and 54.6 to the sides, 12.45 and 23.7 to the bottom and top
   * - MP_STAGE2
     - 16
     - 9.2 and 17.8
     - 10.7 to 36.95 to the nearer side, 2.0 to 12.45 to the nearer of bottom and top

The script was also tried on a copy of commit d5cb65f with the pair at 32/8 um in eight fingers a
device, the loads at 4/32 um in eight fingers and MP_STAGE2 in 32 fingers of 0.5/32 um, the
schematic resized to match. ``make layout`` and ``signoff run signoff/divot_core.toml --only
drc,lvs,pex`` passed, the pair took four rows of two units and the loads eight rows of one, and
the core grew to 162.37 by 537.48 um. layout/check_rules.py found no faults there, in 86 s since
commit 58ca70e (doc/failures/rule-script-large-amplifier.md).

Trim decoder
------------

The decoder (decoder/divot_decoder.sv) turns trim[4:0] and trim_sink into one of 42 ladder taps
(tap 184 - 10 trim_sink + code) and trim_slope[3:0] into one of 16 slope switches, both one-hot.
Its testbench (decoder/divot_decoder_tb.sv) steps through every ordered pair of the 64 ladder
states with the slope code held, every pair of slope codes with the ladder held, and every ladder
pair with the slope code changing in the same step, so each code is reached from below and from
above, and checks each output against its own model of the decoder. ``python3 -m decoder.bench``
runs it in Icarus on the RTL and on the netlist that Yosys maps onto the kit's cells
(decoder/synth.tcl, decoder/write_spice.py) and prints the failed checks and unknown outputs of
both runs. ``python3 -m decoder.flow`` places and routes the RTL in the stock OpenROAD flow
(decoder/orfs/, under build/flow, about a minute) and times the routed layout at the platform's
slow and fast corners. The flow's own ``make lvs`` fails as installed, so the decoder's layout has
no LVS.
