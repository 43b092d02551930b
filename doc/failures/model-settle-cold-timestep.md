# The model bench's settling pass stopped in the cold

Symptom. With the slope trim in the macro, the model bench (`signoff sim signoff/divot.toml model
--corner tt`, in its first version for the slope trim, uncommitted on 556f59b) took 217 s where it had taken 35 s.
Its settling pass at -40 C stopped at 2.9 us of the supply ramp with a timestep too small at the
internal node of the kit buffer on trim0, and the retry with a step of at most 0.1 us took about
60 s. With three slope codes it did so three times.

Cause. The transient from 0 V at -40 C, on a stiff point of the ramp in a trim pin's buffer.
The same pass at 22.5 C runs through in 11 s.

Fix. The macro settles once at 22.5 C and slope code 8, a point of the sweep, and DC sweeps carry
the working state from there up to 85 C and down to -40 C. Codes 1 and 14 are swept after their
pins are altered, from the same nodesets. The errors at tt came out within 0.1 uV of those with a
settling pass of their own at -40 C for every code, and a run takes about 60 s.
