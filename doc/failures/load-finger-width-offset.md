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
the vref testbench at tt reads 499.59 mV again. Its row is now the core's widest, 237.3 um, and
folding it into a row of its own is left open.
