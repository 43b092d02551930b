# Start-up under mismatch at ss_cold

Symptom. The first full `signoff run signoff/divot.toml` after the start-up rework, on commit
4cde0f5, met every start-up row at the corners and on the 30 samples at tt. But 2 of the 30 samples
at ss_cold (seeds 8 and 20) ended the 160 us transient at 276 mV and 255 mV, still moving by 25 mV
and 6 mV over the last 20 us.

Cause. Seed 8 run again to 400 us with the inner nodes saved shows a slow relaxation rather than a
stuck state. The start-up pulls vg to 0 V, the core overshoots (vb reaches 0.82 V at 10 us), the
amplifier then drives vg high and the core current collapses to 0.15 uA. The amplifier's bias
follows the core current, so it is nearly off, and only the lift on hold restarts the core. In the
cold, slow corner the lift is far from off while the core runs. The node sense sits near 0.5 V, hold
stays near 0.3 V, and MN_PULL fights the amplifier partly on, so the core swings between 0.2 and
0.3 V of output without settling.

Fix. The lift has 24 devices, and two Q_T units hold the node hold low against it once the core
runs (commit 3f38a00). A weaker lift leaks less into hold in operation, and two Q_T units sink
twice the excess copy current, so the start-up lets go cleanly. With 24 devices the lift alone
still holds hold at vdd when the core current is zero. An amplifier bias that does not follow the
core current would remove the slow restart itself, and the bias floor of commit 6178525 is such a
bias (doc/failures/startup-limit-cycle-fast-cold.md). Each change below was run on 30 start-up
samples at ss_cold (`signoff sim signoff/divot.toml startup --corner ss_cold --samples 30` on
4cde0f5 with the change), giving the failing samples and the worst start-up:
- MN_PULL four times wider: 4 fail.
- lift of 8 devices instead of 16: 9 fail.
- both: 9 fail.
- no MP_HOLD: 1 fails.
- two Q_T units: 1 fails.
- lift of 24 devices: none fail, worst 76.8 us.
- lift of 32 devices: none fail, worst 67.0 us.
- lift of 24 devices and two Q_T units: none fail, worst 57.9 us.
