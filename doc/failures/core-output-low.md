# Untrimmed output 4.6% low

Symptom. The first whole-macro run at tt, on the core resistors that commit 2a81f89 committed,
gave 477.1 mV at code 16, inside the trim range but 23 mV below its middle, with 0.287 uA in the
ladder.

Cause. The core resistors had been sized from hand estimates of the rhigh sheet resistance and of
VBE at the working current, and the ladder current came out 4.6% short.

Fix. The unit lengths of R1 (rhigh and rppd) and R2 were scaled down together, which keeps the
ratio that sets the temperature coefficient: rhigh 17.46 to 16.66 um, rppd 14.8 to 14.12 um
(commit 4cde0f5). Start-up transients on that circuit gave 500.17 mV at tt, 502.11 mV at ss_cold
and 500.16 mV at ff_hot. The core of commit 6178525 and later has units of 15.83 um (rhigh) and
13.5 um (rppd).
