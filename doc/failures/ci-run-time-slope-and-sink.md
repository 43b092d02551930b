# CI took 42 minutes after the slope trim and the sink rows

Symptom. `.ci/run` on a clean clone of the circuit of 87c1325, before this fix, passed both
configurations but took 2542 s, against the 30 minutes that CI aims at. The signoff run of
signoff/divot.toml took 34 minutes of it. The start-up testbench took 111 CPU-minutes over its 94
runs (a median of 60 s a run, against 27 s in the CI run of 3fb3c75), and the model testbench took
848 s at ff_hot and 424 s or more at the other fast corner.

Cause. The start-up and supply decks gave no largest step, so ngspice limited it to their print
step of 50 ns, and the circuit had grown by the slope switches, the buffer's npn units and the
decoder's outputs. The model testbench altered the slope pins inside one run and then looked for
an operating point at the new code. At codes 12 and 14 of ff_hot and ff_wcs_cold that took six to
seven minutes a sweep, where code 13 took one and codes 1, 2 and 8 seconds.

Fix. The start-up and supply transients have a largest step of 0.25 us, which gave the same
figures to 0.05 mV and 0.05 us at tt, ss_cold and ff_wcs_cold and cut a start-up run from about
28 s to 12 s alone. The trim sessions read the output at 150 us, as the tc testbench does, with
the same readings to 0.01 mV at tt. The model testbench settles the macro at each slope code from
its own supply ramp and sweeps from there, which took about two minutes a corner at ff_hot and
ff_wcs_cold. The start-up transient ends at 130 us rather than 160 us (the same figures to
0.005 mV and 0.01 us at tt and ss_cold, and its drift row still reads the last 30 us). The rows on
long sessions come first among the configuration's own rows, and the bandgap loop at ff_hot and
1.08 V and the codes testbench first of all. All of it landed in 87c1325. With the first three
changes a CI run took 1834 s (30.6 minutes), with the spec check of signoff/divot.toml at 22.1
minutes for 164 CPU-minutes of runs, and the second mode's ten sessions and the sink trim's 31
started last, 13 and 16 minutes in. With the shorter start-up and the long rows first it took
1826 s, and its last four minutes ran mostly the bandgap loop at ff_hot and 1.08 V (4.1 minutes,
an operating point at 85 C found only by gmin stepping) and the codes testbench (3 minutes), both
started 19 minutes in, which is why those two now start first.
The core's configuration now runs beside the macro's in make test (commit 87b30e7), and the CI run
of bb5172e, with the noise testbench added, took 1522 s (25.4 minutes).
