# Codes testbench as the longest run of CI

Symptom. In the CI run of commit b715e81 the codes testbench at tt (`signoff sim
signoff/divot.toml codes --corner tt`) was the last run of the spec check, which took 1510 s in
all. Every other testbench had ended long before.

Cause. It read each of the 32 codes at the end of its own 150 us start-up, 32 transients one after
another in one ngspice run. A start-up per code guards against a false state at each code, but the
code only selects a ladder tap ahead of the buffer, and the core does not see it.

Fix. benches/codes.sp starts the macro once at code 0 and then counts the trim pins up through kit
buffers, one code each 20 us, reading each code 0.5 us before the next edge (commit b23549d). It
gave the same figures as before (largest error 0.2766 mV at code 0, span 76.98 mV) in 81 s.
