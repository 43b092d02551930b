# Narrow load fingers moved the output by 0.74 mV

Symptom. After the error amplifier's loads were drawn as two 0.5 um fingers each, A B B A between
dummies (commit c77d2d0), the vref testbench at tt on the extracted core read 500.36 mV with
va - vb = -0.28 mV, against 499.62 mV and -0.14 mV with the earlier drawing and 499.56 mV on the
schematic.

Cause. MP_STAGE2 is sized as eight units of the load, so that the second stage runs at the loads'
current density, but its fingers stayed 1 um wide. At the same current two 0.5 um fingers sit 4 to
9 mV lower in source-gate voltage than one 1 um finger, so the two stages no longer matched and
the amplifier took a systematic offset.

Fix. MP_STAGE2 is drawn in sixteen 0.5 um fingers, the loads' finger width (commit 5690cf7), and
the vref testbench at tt reads 499.59 mV again. Its row was then the core's widest, 237.3 um,
until the PMOS rows were folded round the loads (commit d5cb65f), which brought the core to
162.37 um, the bipolar array's width.
