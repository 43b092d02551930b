Temperature coefficient by mismatch group
=========================================

To see where the spread of the trimmed TC comes from, ``make tc-split`` runs the 30 samples of
``make tc-mismatch`` again for each group below, with the kit's mismatch on for that group alone.
The tc_trimmed bench reads the group from DIVOT_MISMATCH_GROUP and gives every other kit device
mm_ok=0 in a copy of its netlist (``sim.mismatch``). This record was written by ``make tc-split``
on commit 726edde with a clean working tree. The runs took 30 minutes with ``-j 5``. The npn13G2 group's run in that target was refused by signoff, since its folder held files of an earlier run that had been stopped, and was made again by the same ``signoff sim`` command with ``-j 8`` in 5 minutes before the record step.

===============  =============  =============================================================
Group            Name           Devices with mismatch
===============  =============  =============================================================
npn13G2 units    ``npn``        every npn13G2 of divot_core (the Q1 and Q2 units)
core mirror      ``mirror``     M_A, M_B and M_O of divot_mirror, with their source resistors
error amplifier  ``amplifier``  every MOS of divot_core
resistors        ``resistors``  every rhigh and rppd of divot_core and of divot_ladder
===============  =============  =============================================================

The groups are picked by cell and device kind, and the mirror's copies by name, so they follow the
schematics when units are added or renamed. Every device in no group keeps mm_ok=0 in every group
run: the output buffer, the start-up, the decoder and the bench's trim pin drivers (kit standard
cells, rewritten in a copy of the kit's file), M_AMP and M_BUF of the mirror with their resistors
and the amplifier's bias floor, the ladder's switches and the Miller capacitor.

Results
-------

Box TC from -40 to 85 C after trim at 27 C, in ppm/C. Sigma is the sample standard deviation.

===============  ================  ====  =====  =====  ========
Mismatch on      Devices           Mean  Sigma  Worst  Above 60
===============  ================  ====  =====  =====  ========
All groups       every kit device  19.7  15.1   67.1   1
npn13G2 units    216               21.1  13.0   49.2   0
core mirror      24                4.7   2.1    11.0   0
error amplifier  18                6.0   3.6    19.6   0
resistors        363               13.4  7.6    33.3   0
===============  ================  ====  =====  =====  ========

The largest share comes from the npn13G2 units. If the groups act independently, their variances
should add up to that of the all-groups run. The root sum of the group sigmas is 15.6 ppm/C against
15.1 ppm/C with every group on (ratio 1.04), so they roughly add. Because the box TC is a magnitude
with a floor set by the nominal curvature, we also compare mean squares: the group runs' add up to
30.3 ppm/C rms against 24.6 ppm/C rms with every group on.

Caveats
-------

A device with mm_ok=0 draws no random number, so the draws of a seed fall on other devices than in
the all-groups run. Sample k of a group run is not the all-groups sample k with the other groups
removed, and only the statistics compare.

A resistor with mm_ok=0 sits at the mean of the kit's draw, which is one of its own sigmas off the
typical sheet resistance, because the mismatch library draws gauss(1, 1). The all-groups run has the
same offset on average.
