# Bandgap loop phase margin with a small nulling resistor

Symptom. The first loop probe, a Middlebrook double injection at vg in a scratch testbench that
was not kept, read -2 degrees at tt with a 3 pF Cc and an Rz of five rhigh units (260 kOhm). It
ran on the circuit of that time, before the core's first commit 2a81f89.

Cause. MP_STAGE2 runs in weak inversion at about 0.2 uA, so the estimated 1/gm was too small. With
a 260 kOhm Rz, the zero and the vg pole left a lightly damped pair near 60 kHz.

Fix. The present core gets its margin from a degenerated mirror with a 3 pF Cc and an Rz of
5 units (commit 6178525, doc/failures/core-loop-gain-shelf.md). The first circuit (commit 2a81f89)
took a 5 pF Cc and half the tail current, which brought the unity gain to about 45 kHz, and Rz
was scanned in whole units. The phase margin at tt went from 11 degrees (4 units) to 49 (10),
53 (11), 66 (14) and 88 (20). A larger Rz also slows the large-signal recovery after start-up, and
12 units already failed the ss_cold ramp, so 11 units were kept (571 kOhm). That gave 53 degrees
at tt, 68 at ss_cold and 49 at ff_hot (doc/failures/core-loop-phase-margin-ff-hot.md).
