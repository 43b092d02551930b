# make trim-yield stopped before its record

Symptom. `make trim-yield` on commit 5690cf7 ran the model and noise testbenches at tt and then
stopped with make's error 1, without writing doc/trim_yield.rst.

Cause. `signoff sim` exits non-zero when a figure misses its row, and the noise testbench's
noise_low_band row is unmet, so make took the simulation step for a failure.

Fix. The target ignores the simulation step's status, as make datasheet-plots already does, and
takes its status from records/trim_yield.py, which refuses a missing or non-positive noise figure
(commit d9a41f3). The record of 5690cf7 was written by that script step on the runs of the
stopped target.
