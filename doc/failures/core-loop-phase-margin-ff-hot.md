# Bandgap loop phase margin at ff_hot

Symptom. After the start-up rework, still with the 57.5 um square Cc and the Rz of 11 rhigh units
of commit 2a81f89, the bgr_loop testbench read 52.6 degrees at tt, 66.7 at ss_cold and 46.0 at
ff_hot (`signoff sim signoff/divot.toml bgr_loop --corner ff_hot`). This was on the circuit of that
time, which landed as 4cde0f5 with the fix below.

Cause. At ff_hot the core current, and with it the first stage's gm, is about 60% higher, so the
unity gain (61 kHz) came close to the pole that Rz makes with the load on vg.

Fix. The present core has a degenerated mirror, a 45 um square Cc (3 pF) and an Rz of 5 units
(commit 6178525, doc/failures/core-loop-gain-shelf.md). Before it, Cc was 80 um square (about
10 pF) with Rz at 11 units (commit 4cde0f5), which gave 54.7, 60.9 and 74.1 degrees at ff_hot, tt
and ss_cold and start-ups of 13, 19 and 43 us. In the CI run of commit 8c31ab6, after the
start-up's lift and Q_T changes, the margins were 53.1, 60.9 and 74.1 degrees. That margin at
ff_hot was thin, and an amplifier bias that does not follow the core current would let Rz grow
without slowing start-up. Each of these was tried first with bgr_loop at ff_hot and tt, then the
startup testbench at ss_cold, and dropped:
- Rz 15 units: 59 and 69 degrees, but the ss_cold start-up ends at 227 mV after 160 us, since a
  larger Rz slows the recovery of the self-biased amplifier.
- tail at 0.35 um instead of 0.5 um: 45 and 48 degrees.
- Cc 70 um square: 52 and 58 degrees, start-up at ss_cold 40 us.
- Cc 65 um square and Rz 12: 53 and 61 degrees, start-up at ss_cold 48 us.
