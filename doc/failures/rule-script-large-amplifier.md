# Rule script taking 17 minutes on a resized amplifier

Symptom. On a copy of commit d5cb65f with the amplifier resized (pair 32/8 um in eight fingers a
device, loads 4/32 um in eight fingers, MP_STAGE2 in 32 fingers of 0.5/32 um), layout/check_rules.py
took about 17 minutes, against 56 s on the core of that commit. Its figures were right: no faults,
and the worst N+ 3.496 um from a tie.

Cause. The worst LU.b distance is found from a 20 nm grid over every N+ area, each point measured
to every tie edge within reach of the area's bounding box. Each of the resized pair's diffusions is
35 by 4 um, about 354,000 points, and the contact cuts of the tap rings around it give 2,500 to
3,900 candidate edges, so one diffusion took about 100 s.

Fix. The points are measured in tiles 2 um square, each against the candidate edges of its own tile,
which gives the same distances (tests/test_rules.py). The script then took 86 s on the resized copy
and 30 s on the core, with the same figures (commit 58ca70e).
