# Bandgap loop phase margin with a small nulling resistor

The first loop-probe run, a scratch Middlebrook double injection at vg made before commit 2a81f89 and not kept, gave -2 degrees at tt with a 3 pF Cc and an Rz of five rhigh units (260 kOhm).
MP_STAGE2 runs in weak inversion at about 0.2 uA, so the estimated 1/gm was too small. With a 260 kOhm Rz, the zero and the vg pole left a lightly damped pair near 60 kHz.
A 5 pF Cc and half the tail current brought the unity gain to about 45 kHz, and Rz was scanned in whole units. The phase margin at tt went from 11 degrees (4 units) to 49 (10), 53 (11), 66 (14) and 88 (20).
A larger Rz also slows the large-signal recovery after start-up, and 12 units already fails the ss_cold ramp, so 11 units were kept (571 kOhm). That gives 53 degrees at tt, 68 at ss_cold and 49 at ff_hot.
