# Start-up limit cycle at ff MOS with wcs passives, 1.32 V, -40 C

Symptom. The startup testbench of commit 9816a0d, run at ff MOS with res, cap and hbt at wcs,
1.32 V and -40 C (the corner ff_wcs_cold of signoff/divot.toml since), peaked at 704 mV at 7.7 us
and then pulsed between 33 and 370 mV for the whole 160 us. The same corner reached from a start
at 1.08 V and a slow rise to 1.32 V held its working point, so the loop was stable there and the
start-up was not.

Cause. The error amplifier took all its bias from M_AMP on vg, so its slew and gain fell with the
core current it was restoring. The start-up's 1/1 MN_PULL held vg near 0 V past the working point,
so the core overshot. The amplifier then drove vg up hard, the current collapsed, the amplifier's
own bias went with it, and the start-up caught the core again.

Fix. A floor of 40 rhigh units (12 MOhm) from vdd into nbias keeps the amplifier biased near zero
core current, MP_HOLD is gone, and MN_PULL is 0.15/10, a pull of a few hundred nA that the second
stage outweighs (commit 6178525). Scratch runs of the startup testbench on that circuit rose without
overshoot at this crossing and at 16 others. The start-up's draw from vb, added after review (commit
07beb59), brings a first peak of about 530 mV here before the output settles at 499 mV, with no dip
below 465 mV. MN_KICK, which makes that draw, is 60 um long, since at 10 um it lifted the output to
620 mV before the release here. doc/crossings.rst gives the start-up at every crossing.
