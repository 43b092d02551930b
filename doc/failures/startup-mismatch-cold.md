# Start-up under mismatch at ss_cold

The first full `signoff run` after the start-up rework (run design/run1) met every start-up row at
the corners and on the 30 samples at tt, but 2 of the 30 samples at ss_cold (seeds 8 and 20)
ended the 160 us transient at 276 mV and 255 mV, still moving by 25 mV and 6 mV over the last
20 us.

Cause. Seed 8 rerun to 400 us with the inner nodes saved (run design/s8) shows a slow relaxation
rather than a stuck state. The start-up pulls vg to 0 V, the core overshoots (vb reaches 0.82 V at
10 us), the amplifier then drives vg high and the core current collapses to 0.15 uA. The
amplifier's bias follows the core current, so it is nearly off, and only the lift on hold
restarts the core. In the cold, slow corner the lift is far from off while the core runs: sense
sits near 0.5 V, hold stays near 0.3 V, and MN_PULL fights the amplifier partly on, so the core
swings between 0.2 and 0.3 V of output without settling.

Tries, each 30 start-up samples at ss_cold (runs design/wa to design/wh); failing samples, worst
start-up:
- MN_PULL four times wider: 4 fail.
- lift of 8 devices instead of 16: 9 fail.
- both: 9 fail.
- no MP_HOLD: 1 fails.
- two Q_T units: 1 fails.
- lift of 24 devices: none fail, worst 76.8 us.
- lift of 32 devices: none fail, worst 67.0 us.
- lift of 24 devices and two Q_T units: none fail, worst 57.9 us.

Fix. The lift has 24 devices, and two Q_T units hold the node hold low against it once the core runs.
A weaker lift leaks less into hold in operation, and two Q_T units sink twice the excess copy
current, so the start-up lets go cleanly. With 24 devices the lift alone still holds hold at vdd
when the core current is zero. An amplifier bias that does not follow the core current would
remove the slow restart itself; it is not built in this cut.
