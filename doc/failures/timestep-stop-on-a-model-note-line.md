# A stopped transient was not run again

Symptom. `signoff sim signoff/divot.toml tc --corner ss_cold --at iload=1u` failed with "tran
simulation(s) aborted" at -40 C on the circuit of 87c1325, where a stop with a timestep too small
is normally run again with a smaller step.

Cause. ngspice printed "Timestep too small" on the same line of the log as one of the OSDI resistor
model's warnings, since both write to the same stream. The reader of errors dropped every line
that held "OSDI", so it saw only "aborted", which it does not take for a stop, and gave up without
a retry.

Fix. A line that names a stop counts as an error whatever else it holds (sim.ngspice.error_lines,
commit 87c1325), with a test of such a line in tests/test_ngspice.py.
