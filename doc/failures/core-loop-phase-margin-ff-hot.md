# Bandgap loop phase margin at ff_hot

After the start-up rework the bandgap loop had 52.6 degrees at tt, 66.7 at ss_cold and 46.0 at
ff_hot (runs design/s4, design/c_ss_cold, design/c_ff_hot2), with a 57.5 um square Cc and an Rz of 11
rhigh units.

Cause. At ff_hot the core current, and with it the first stage's gm, is about 60% higher, so the
unity gain (61 kHz) came close to the pole that Rz makes with the load on vg.

Tries, each bgr_loop at ff_hot and tt, then start-up at ss_cold:
- Rz 15 units: 59 and 69 degrees, but the ss_cold start-up ends at 227 mV after 160 us
  (run design/v3): a larger Rz slows the recovery of the self-biased amplifier.
- tail at 0.35 um instead of 0.5 um: 45 and 48 degrees (run design/v2).
- Cc 70 um square: 52 and 58 degrees, start-up at ss_cold 40 us (run design/v1).
- Cc 65 um square and Rz 12: 53 and 61 degrees, start-up at ss_cold 48 us (run design/v5).
- Cc 80 um square, Rz 11: 54.7, 60.9 and 74.1 degrees at ff_hot, tt and ss_cold, start-ups of
  13, 19 and 43 us (run design/v6).

Fix. Cc is 80 um square (about 10 pF) with Rz at 11 units. The margin at ff_hot is thin; an
amplifier bias that does not follow the core current would let Rz grow without slowing start-up.

In the CI run of commit 8c31ab6, after the start-up's lift and Q_T changes, the margins are 53.1,
60.9 and 74.1 degrees at ff_hot, tt and ss_cold.
