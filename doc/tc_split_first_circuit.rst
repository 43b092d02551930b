Temperature coefficient by mismatch group, first circuit
========================================================

This is the record of the first circuit (8 and 64 npn13G2 units, undegenerated mirror), kept for comparison with the current one.


To see where the spread of the trimmed TC comes from, ``make tc-split`` runs the 30 samples of
``make tc-mismatch`` again for each group below, with the kit's mismatch on for that group alone.
The tc_trimmed bench reads the group from DIVOT_MISMATCH_GROUP and gives every other kit device
mm_ok=0 in a copy of its netlist (``sim.mismatch``). This record was written by ``make tc-split``
on the first circuit, whose commit was rewritten before it landed; the record itself landed in
commit 8960b44. The runs took 37 minutes with ``-j 3``.

===============  =============  ======================================================
Group            Name           Devices with mismatch
===============  =============  ======================================================
npn13G2 units    ``npn``        every npn13G2 of divot_core (the Q1 and Q2 units)
core mirror      ``mirror``     M_A, M_B and M_O of divot_mirror
error amplifier  ``amplifier``  every MOS of divot_core
resistors        ``resistors``  every rhigh and rppd of divot_core and of divot_ladder
===============  =============  ======================================================

The groups are picked by cell and device kind, and the mirror's copies by name, so they follow the
generator when it adds or renames units. Every device in no group keeps mm_ok=0 in every group run:
the output buffer, the start-up, the decoder and the bench's trim pin drivers (kit standard cells,
rewritten in a copy of the kit's file), M_AMP and M_BUF of the mirror, the ladder's switches and the
Miller capacitor.

Results
-------

Box TC from -40 to 85 C after trim at 27 C, in ppm/C. Sigma is the sample standard deviation.

===============  ================  ====  =====  =====  ========
Mismatch on      Devices           Mean  Sigma  Worst  Above 60
===============  ================  ====  =====  =====  ========
All groups       every kit device  33.1  32.4   157.4  4
npn13G2 units    72                26.5  23.0   116.4  2
core mirror      3                 25.8  16.9   66.0   1
error amplifier  8                 6.8   3.9    15.4   0
resistors        363               9.6   6.6    30.4   0
===============  ================  ====  =====  =====  ========

The largest share comes from the npn13G2 units. If the groups act independently, their variances
should add up to that of the all-groups run. The root sum of the group sigmas is 29.5 ppm/C against
32.4 ppm/C with every group on (ratio 0.91), so they roughly add. Because the box TC is a magnitude
with a floor set by the nominal curvature, we also compare mean squares: the group runs' add up to
48.5 ppm/C rms against 45.9 ppm/C rms with every group on.

Caveats
-------

A device with mm_ok=0 draws no random number, so the draws of a seed fall on other devices than in
the all-groups run. Sample k of a group run is not the all-groups sample k with the other groups
removed, and only the statistics compare.

A resistor with mm_ok=0 sits at the mean of the kit's draw, which is one of its own sigmas off the
typical sheet resistance, because the mismatch library draws gauss(1, 1). The all-groups run has the
same offset on average.
