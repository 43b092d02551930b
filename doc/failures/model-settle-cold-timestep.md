# The model testbench's settling pass stopped in the cold

Symptom. With the slope trim in the macro, the model testbench (`signoff sim signoff/divot.toml
model --corner tt`), in its first version for the slope trim on the circuit of 87c1325, took 217 s
where it had taken 35 s. Its settling pass at -40 C stopped at 2.9 us of the supply ramp with a
timestep too small at the internal node of the kit buffer on trim0, and the retry with a step of
at most 0.1 us took about 60 s. With three slope codes it did so three times.

Cause. The transient from 0 V at -40 C meets a stiff point of the ramp in a trim pin's buffer. The
same pass at 22.5 C runs through in 11 s.

Fix. The macro settles at 22.5 C, a point of the sweep, and DC sweeps carry the working state from
there up to 85 C and down to -40 C. It settles afresh at each of the slope codes 1, 8 and 14
(doc/failures/ci-run-time-slope-and-sink.md). Both landed in 87c1325. The first form settled once,
at slope code 8, and swept codes 1 and 14 after their pins were altered, from the same nodesets.
Its errors at tt came out within 0.1 uV of those with a settling pass of their own at -40 C for
every code, and a run took about 60 s, but at the fast corners the operating points after the pins
were altered took minutes.
