# Buffer's sink shift rose with temperature

Symptom. With a 1 uA sink on vref the tc testbench (`signoff sim signoff/divot.toml tc --at
iload=1e-6`) on the schematic netlists of commit e78f9c4 gave 62.5 ppm/C at tt, 85.7 at ss_cold,
44.6 at ff_hot and 108.4 at ff_wcs_cold, against at most 60. With no sink the CI run of 3fb3c75
gave at most 40.2 ppm/C.

Cause. The follower's output shift under a sink is n Vt times a function of sink over tail, so it
is flat over temperature only when the tail grows about as T. The tail was a copy of the branch
current through M_BUF alone, which grows with the ladder's conductance, about as T^0.65. At tt the
shift went from 22.6 mV at -40 C to 26.7 mV at 85 C, and that 4 mV slope is what the TC picked up.

Fix. The tail's bias diode M_BIASP is fed in about equal parts by M_BUF, cut to 1.5/9 um with its
rhigh degeneration doubled, and by Q_TAIL, eight npn13G2 units on va that each copy one Q1 unit
(commit 87c1325). The bipolar half grows faster than T and the M_BUF half slower, so their sum
follows T. `signoff sim signoff/divot.toml tc --at iload=1e-6` on the extracted core then gave 9.0,
7.0, 7.9 and 28.2 ppm/C at tt, ss_cold, ff_hot and ff_wcs_cold.
