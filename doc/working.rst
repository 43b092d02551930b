Working on the design
=====================

Testbenches
-----------

Every testbench is a plain ngspice deck in benches/, and the ones whose figures need more than
ngspice's own measures have a Python module of the same name beside them (tc, startup, codes, loop
for bgr_loop and buf_loop, trim, tc_trimmed). signoff runs each as a command, which includes the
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
sim/settle.py; doc/failures/operating-point-false-state.md). sim/conditions.py holds the
temperature grid that the tc testbenches and the model share.

Layout
------

``make layout`` draws divot_core with Magic from layout/draw_core.tcl (build/layout/divot_core.gds),
adds the layers that Magic leaves out of rhigh and rppd (layout/mark_resistors.py), and writes the
netlist that the testbenches simulate (layout/core_netlist.py). Magic gives an extracted npn13G2
only its size, so that step adds the schematic's selft=0 to every unit, and it drops the shorted
dummy units, strips and transistors, which LVS drops too. ``make layout-plot`` redraws
doc/divot_core_layout.png. layout/check_rules.py measures two kit rules again on the GDS (LU.b and
the wide-metal spacing), for own rows of signoff/divot_core.toml.

The error amplifier's sizes are the parameters at the top of layout/draw_core.tcl, each a total
width and a length in um and a count of fingers, and they must agree with the schematic, which LVS
checks. The input pair and the two loads are drawn in fingers A B B A, repeated for every two
fingers of a device, so both counts must be even. Each matched diffusion runs one finger pitch past
its end contacts and has a dummy finger at both ends, on a diffusion of its own with every terminal
on the rail. A dummy on the matched diffusion would share a terminal with the pair or a load, and
LVS would keep it as an extra device. The loads sit in the middle of the n-well, between the two
halves of MP_STAGE2, so the well's two sides are equally far from them, and its top and bottom edges
are the same distance from every load finger.

MP_STAGE2 copies the loads' current density, so its units and the load fingers should have the same
width. The present loads are 1 um wide and drawn in two fingers of 0.5 um, beside 1 um units. In
operating points of the kit's tt model from 25 to 200 nA, two 0.5 um fingers sit 4 to 9 mV lower in
source-gate voltage than one 1 um finger at the same current, and the vref testbench at tt on the
extracted core gives 500.36 mV with va - vb = -0.28 mV on commit c77d2d0, against 499.62 mV and
-0.14 mV on the drawing of commit 4680bc2, whose loads were single 1 um fingers. The trim takes up
this shift, and the resized amplifier can avoid it by giving both the same finger width.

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
